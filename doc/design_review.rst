Design review
=============

The STORK architecture was reviewed against the specification before any
design work, again before the core was drawn, again on the signed-off design
together with the architecture's sections for the divided output, the control
logic and the band trim, on the output stage as built, on the model,
its tests and its documents, on the prescaler, on the faster biases, on
stork_ctrl and on commit 54b9457. Cases
were worked through from the requirements and the architecture and then
checked with the runs that each row names, and the architecture was fixed for
each finding below. Unless a row names another run, every figure in the last
column comes from ``bash .ci/run`` on a clean clone of commit 0dfea92
(``signoff run`` of both configurations) at the five corners, with the drawn
core extracted, the tank loss in place and the supply fed through 0.5 nH.
Rows R22, R23, R30 to R33 and R34 to R39 are planned and not built yet, and R24 to R28
were built with the output stage repairs (figures from the run of commit
678baaf). R19 to R21 were built with the prescaler, and their figures come from the single-bench runs that each names
(``signoff sim``, at the commit given). Rows called ``review_*`` are
stretch rows of ``signoff/stork.toml``. They are printed on every
``signoff run`` and gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - R1
     - high
     - Typical and slow_cold, any VTUNE. A tank whose common mode resonates
       at 12 GHz presents about 8 ohm per side at 24.1 GHz, which leaves 5 to
       20 mV of carrier at CN, and no output row can pass.
     - The varactor control nodes float at RF, the fixed tank capacitor sits
       between TP and TN, and small grounded MIMs (CGP, CGN) trim the common
       mode. The tank coupling is k = 0.3 on the extracted core, where the
       first architecture had 0.6 (see the note on common-mode coupling).
     - ``tank_cm`` bench (rows ``review_cm_impedance``,
       ``review_cm_resonance``); output bench figures ``wide_cn_carrier_mv``
       and ``wide_cm_carrier_mv`` (row ``review_cn_carrier``).
     - Lowest common-mode impedance 43.4 ohm per side over 22.5 to 25.9 GHz
       (slow_cold), below the 60 ohm budget. CN carrier at least 33.8 mV
       (slow_cold, VTUNE 0.2 V), below the 65 mV budget, which assumed the
       earlier buffer's gain of 2.6, while every output row is met. The
       common-mode resonance lies at 22.5 to 22.7 GHz.
   * - R2
     - high
     - Output at slow_cold against the VCE of Q3 at fast_hot.
     - Q3 has eight emitters with rsil degeneration (13 ohm), the collector
       load is about 90 ohm through the L-match, and the bias resistor is
       rsil, whose temperature rise cancels its corner spread. This buffer
       was replaced for R15.
     - Output bench at every corner and VTUNE 0.2, 0.6 and 1.0 V
       (rows ``output_wide``, ``output_fine``, ``vce_peak``; figures
       ``*_cn_carrier_mv``, ``*_bufc_swing_v``, ``vce_peak_v`` from the same
       runs); ``buffer_dc`` (row ``review_buffer_current``).
     - Lowest output -7.58 dBm (wide, slow_hot, VTUNE 0.2 V). Highest VCE
       1.198 V (fast_hot, VTUNE 0.9 V) and 1.277 V (fast_cold, VTUNE
       0.8 V). Q3 at 7.7 to 17.9 mA.
   * - R3
     - medium
     - Fundamental rows at typical, worst of 8 samples. The loaded L-match
       rejects 12 GHz by only about 8 dB.
     - CN holds its fundamental at least 12 dB below its carrier through
       matching of C2, Q1 and Q2, with the load credited with about 8 dB.
     - ``output_ac`` bench (row ``review_output_rejection``); output bench
       figure ``wide_cn_fund_dbc`` of 8 samples (row
       ``review_cn_fundamental``).
     - Rejection at least 5.8 dB (slow_hot), below the 8 dB credit. Output
       fundamental at worst -39.9 dBc (wide) and -41.7 dBc (fine) over 8
       samples at three VTUNE points. CN fundamental at worst -33.7 dBc (tt,
       VTUNE 0.2 V).
   * - R4
     - medium
     - slow_cold at 1.14 V. A short tail device loses 20 to 45 % to DIBL at
       a VDS of 0.18 V.
     - Tail devices at L = 0.5 um, and the reference drain held near the
       output's VDS by a shift device and an rppd (see the note on the tail
       mirror).
     - ``tail_dc`` bench, VDS 0.1 to 0.5 V, IREF 90 to 110 uA, at every
       corner (row ``review_tail_error``).
     - At most 3.48 % from 30 IREF (slow_hot).
   * - R5
     - medium
     - startup_fine at slow_cold after a 1 ns ramp. Unsettled biases move
       the carrier inside the start-up window.
     - VPARK and the varactor gate biases settle within 20 ns. The start-up
       bench runs 30 ns and its measurement fails unless every bias is within
       5 mV of its operating point when the window opens.
     - Startup bench (rows ``startup_wide``, ``startup_fine``, figures
       ``*_bias_error_mv``); ``range_settle`` (row ``review_vpark_settle``);
       ``tail_settle`` (row ``review_tail_settle``).
     - Every start-up sample met, at worst -5.76 dBm (wide) and -3.19 dBm
       (fine), with every bias within 5 mV when the window opened. VPARK
       error at most 0.59 mV at 20 ns, tail current settled in 14.9 ns.
   * - R6
     - medium
     - A sign-off run of about 241 transients at 60 s each outgrows CI.
     - Every bench but startup starts at the operating point with a
       differential initial condition and measures 1 ns at a 1 ps step.
     - ``signoff sim signoff/stork.toml tuning --corner tt``; the time of
       ``.ci/run``.
     - The extracted core is simulated with its identical fingers merged
       (see the note on extracted fingers), which cut one tuning point from
       78 s to 21 s. The whole ``.ci/run`` is above the 30-minute aim on
       the machine of the latest run, and stands in ``signoff/pending`` as
       ``ci_time`` (its time is in the README, section Use).
   * - R7
     - medium
     - Either range, typical. An AC bench reads the fixed capacitance about
       18 fF per side high, so the model reads about 0.8 % low.
     - The model takes core_pair's capacitance and conductance from a
       describing function (one floating sine across TP and TN at the
       amplitude and frequency of the point), never from the oscillating VCO
       (case S3), and prints the AC estimate beside it.
     - The model bench (figures ``core_ac_ff`` and ``core_df_ff``, wide range,
       VTUNE 0.6 V).
     - AC estimate against describing function: 380.9 against 381.6 fF at
       tt, 418.2 against 420.2 fF at slow_cold, 343.2 against 343.1 fF at
       fast_hot, 418.7 against 419.8 fF at slow_hot and 343.1 against
       342.4 fF at fast_cold. The two differ by at most 2.0 fF, so the AC
       bench would cost about 0.15 %, not 0.8 %.
   * - R8
     - low
     - fast_hot. The core pair saturates at its current peak.
     - Tank swing near 0.4 V through a 3 mA tail (see the note on core
       saturation).
     - Output bench at both fast corners, figures ``core_vce_min_v`` and
       ``core_vbc_max_v`` (rows ``review_core_vce``, ``review_core_vbc``).
     - Lowest VCE 0.198 V (fast_hot) and highest forward base-collector
       voltage 0.663 V (fast_cold), both at VTUNE 1.0 V, so the budget of
       0.3 V and 0.5 V is not met after three recorded attempts (see the
       note on core saturation). Each attempt that came near it cost the
       output at slow_cold.
   * - R9
     - low
     - The mismatch rows have samples and no ``at``, so nothing set VTUNE.
     - Every deck holds ``.param vtune=0.6``.
     - Output bench with 8 samples and no ``at`` (rows ``fundamental_wide``,
       ``fundamental_fine``).
     - 8 samples at tt at each of VTUNE 0.2, 0.6 and 1.0 V, worst
       -39.9 dBc (wide) and -41.7 dBc (fine).
   * - R10
     - high
     - slow_cold, wide range, VTUNE 0.2 V. A decoupling capacitor that only
       just meets a 3 ohm budget (2.2 pF) detunes the common mode that R1
       trimmed, and the output falls by about 5 dB.
     - About 20 pF of cap_cmim at the centre tap (eight 2.5 pF units, each
       behind 10 pH of strap), four damping units of 2.5 pF behind 18 ohm of
       rsil, and 10 pF beside the load inductor, all in ``stork``. The
       decoupling and the 0.5 nH bench feed were in the netlist before the
       trims were set again (see the note on the supply feed).
     - ``tank_cm`` bench at every corner over 22.5 to 25.9 GHz (rows
       ``review_cm_impedance``, ``review_cm_resonance``,
       ``review_decoupling``); output rows.
     - Common-mode impedance per side at least 43.4 ohm (slow_cold), so the
       60 ohm budget is not met (see the note on common-mode coupling).
       Lowest output -7.58 dBm (wide, slow_hot, VTUNE 0.2 V). The decoupling
       is at most 0.21 ohm over the band (fast_hot) and the common-mode
       resonance lies at 22.5 to 22.7 GHz.
   * - R11
     - high
     - slow_cold, wide range, VTUNE 0.2 V. The 24 GHz loop from EN through
       the tail's drains and VSS back to the decoupling is in no netlist, and
       50 to 100 pH of it would cost 3 to 5 dB.
     - ``stork.spice`` holds the loop (``lloop``, 40 pH for a 60 um strap
       under the collector feeds), the centre-tap line and the tank feed.
       The drawn core brings EN out at its lower edge straight below the
       emitters.
     - Output rows at half and at twice the loop estimate (rows
       ``loop_output_wide``, ``loop_output_fine``, at slow_hot and
       slow_cold).
     - At 20 and 80 pH of loop the output is at worst -8.27 dBm (wide) and
       -6.17 dBm (fine), both at slow_hot, VTUNE 0.2 V and 80 pH. The 40 pH
       estimate gives at worst -7.58 and -5.01 dBm there.
   * - R12
     - medium
     - tt, fine range. Drawing moves the tank by 15 to 45 fF per side, which
       can take the fine range off 24.125 GHz.
     - The tank lines inside the drawn core were shortened from 207 to 84 um
       and their inductance is estimated in ``stork.spice``. The fixed tank
       capacitors and VPARK were set again on the extracted core, and VPARK
       once more on the redrawn core (see the notes on the tank wiring and on
       the extracted fine range).
     - Tuning bench on the extracted core (rows ``fine_low``,
       ``fine_high``, and the 150 MHz margin rows ``margin_fine_low``,
       ``margin_fine_high``).
     - Fine range 23.952 to 24.317 GHz at tt, 173 MHz below and 192 MHz
       above 24.125 GHz. Before the first re-trim the extracted core spanned
       23.18 to 23.45 GHz (see the note on the extracted fine range).
   * - R13
     - medium
     - Wide range, VTUNE 0.6 V. A model that leaves out the loads of
       ``stork.spice``, holds core_pair's common mode at VDD or counts the
       varactor pair's coupling capacitor twice misses the 1 % row.
     - The tank term holds the line, feed and line load of ``stork.spice``.
       Every block of stork_core is driven by one floating source across TP
       and TN inside the whole VCO, with the common mode free and every block
       behind its own probes, and each varactor pair's current is used as
       measured, its coupling capacitor included. Every extracted capacitor on
       a schematic net is placed on that net in the fixture (see the frequency
       model's documentation).
     - The model bench: every term and the error at five VTUNE points per
       range, at every corner.
     - Worst error 0.69 % (wide) and 0.20 % (fine) at tt, and 0.86 % and
       0.44 % over the five corners, both at slow_cold and VTUNE 1.0 V. The
       extracted capacitance between TP or TN and a port counts 30.6 fF
       differentially, 497.5 fF is placed in the fixture and 35.1 fF on
       floating metal is left out. Measured separately, the blocks read up to 1.3 % high (see
       the note on the model's superposition).
   * - R14
     - medium
     - Once the core is drawn, a planted fault that patches only a leaf
       schematic inside it reaches no row.
     - The first circuit fault patches ``stork.spice``, which stays schematic
       (the load inductor returned to VSS). The range-select fault is one
       slip in both ``xschem/range_switch.sch`` and ``layout/range_switch.tcl``
       (the transmission gates on the wrong phase), rebuilt by
       ``make netlists layout extracted``. The model fault patches
       ``spice/varactor_fine.spice``, which only the model reads once the core
       is drawn. The layout fault patches ``layout/stork_core.tcl`` and
       redraws with ``make layout``. The model bench lists the four library
       cells and reads the leaf schematics from the ``[spice]`` list;
       ``signoff validate`` and ``signoff sim`` of the bench were run on it
       before it was relied on.
     - ``signoff run`` of both configurations with their faults.
     - All four caught by the faults checks of both configurations. The
       load fault takes function_typical from -1.13 to -32.7 dBm at tt, the
       range fault takes wide_range to 1.25 to 1.51 % over the five corners,
       and the model fault takes model_fine to 2.55 to 2.69 %. The layout fault splits CN,
       which LVS of the drawn core reports.
   * - R15
     - high
     - slow_hot and fast_cold, which the three first corners paired away.
       On the extracted core the wide range gave -11.07 dBm at slow_hot,
       VTUNE 0.2 V, and Q3 reached 1.60 to 1.62 V at fast_cold. The buffer
       gain from CN ran from 2.6 to 5.7.
     - Five corners in the lock. The buffer runs near the peak of its
       transit frequency with 2.8 ohm of rppd in its emitter and its load fed
       through 25 ohm of rppd (section Output over the five corners below),
       reviewed before it was built (cases O1 to O5).
     - Every row at the five corners; output bench figures
       ``*_buffer_ma``, ``*_buffer_gain``, ``buffer_vce_min_v``; rows
       ``vce_peak_fast_cold``, ``varactor_oxide``,
       ``review_buffer_saturation``.
     - Lowest output -7.58 dBm (slow_hot, wide, VTUNE 0.2 V), highest
       +0.36 dBm (fast_cold, wide, VTUNE 0.8 V), 7.9 dB. Highest VCE
       1.198 V at fast_hot and 1.277 V at fast_cold. Buffer at 7.7 to
       17.9 mA with a gain from CN of 6.0 to 10.5. Varactor oxide at most
       1.560 V (fast_cold), above the 1.5 V budget and within the 1.65 V
       rating. Q3's lowest VCE is 0.312 V (fast_cold, VTUNE 1.0 V).
   * - R16
     - high
     - slow_cold, wide, VTUNE 0.2 V. 0.127 ohm in series with each feed took
       the output from -8.00 to -10.62 dBm, and k from 0.3 to 0.05 to
       -11.08 dBm, while the netlist held lossless lines and one k.
     - ``spice/stork.spice`` holds the series loss of the tank lines, feeds
       and centre-tap line from their widths, lengths and the skin depth of
       TopMetal2, scaled by ``line_loss``, and the tank coupling is the
       global parameter ``tank_k``. The datasheet states the inductor that
       must be placed.
     - Every output row with the loss in place; stretch rows
       ``tank_k_output_wide``, ``tank_k_output_fine``,
       ``line_loss_output_wide``, ``line_loss_output_fine`` at slow_hot and
       slow_cold.
     - Lowest output with the loss -7.58 dBm (slow_hot). With k at 0.25 and
       0.35 at least -7.81 dBm (wide) and -5.13 dBm (fine). With twice the
       loss -10.80 dBm (wide, slow_hot, VTUNE 0.2 V), a missed stretch row,
       and -7.76 dBm (fine).
   * - R17
     - medium
     - fast_hot, wide. Q3 reached 1.445 V at VTUNE 0.9 V while the row,
       judged at 0.2, 0.6 and 1.0 V, read 1.432 V.
     - The locked row ``vce_peak`` runs at VTUNE 0.2 to 1.0 V in 0.1 V
       steps at fast_hot, and the project's row ``vce_peak_fast_cold`` does
       the same at fast_cold. ``margin_vce_peak`` holds 1.44 V at both.
     - Output bench at the nine points at both fast corners.
     - Highest VCE over the nine points 1.198 V at fast_hot (VTUNE 0.9 V)
       and 1.277 V at fast_cold (VTUNE 0.8 V).
   * - R18
     - medium
     - tt, fine range. With the tank line estimate 20 % higher the fine range
       moved to 23.705 to 24.046 GHz and fine_high failed by 79 MHz.
     - None in this design. The band trim (R22) gives each chip its code.
       VPARK was re-centred on the redrawn core so that both sides keep
       150 MHz at the nominal estimate.
     - The trim search, once built, and rows ``margin_fine_low`` and
       ``margin_fine_high`` now.
     - Fine range 23.952 to 24.317 GHz at tt, 173 and 192 MHz from
       24.125 GHz.
   * - R19
     - high
     - The prescaler (about 4 HBTs and 73 MOS) and stork_ctrl (about
       216 MOS as standard cells) in every VCO transient, which holds 4 HBTs
       and 29 MOS today, would take the sign-off from minutes to hours.
     - Only the divider, vco, power and startup benches hold the whole
       prescaler. Every other row runs with divider_tap and the first
       stage, loaded by the second stage's clock inputs as series RC
       (``prescaler_front``, note on the prescaler front's load), selected by
       ``whole_prescaler`` in ``spice/stork.spice``.
     - The vco bench at tt timed before the rows were written (note on
       whole-circuit transients), and the time of ``.ci/run``.
     - The front alone doubles a VCO transient (23.7 against 11 CPU-s), the
       whole prescaler takes 38 s and the model bench 2356 CPU-s at tt
       against about 1050. The clean-clone ``.ci/run`` of commit dbc87fd
       took 4395 s on 8 cores and 538 CPU-minutes, against 2659 s and 298
       CPU-minutes for commit 0dfea92 on the same machine. With the model's
       fixture held at its bias and the tap in decks of its own, the
       clean-clone run of commit 7eafec5 took 2496 s and 283 CPU-minutes on
       another machine of that kind, where commit 1e23b8e took 1867 s and 215
       CPU-minutes right after it, so the 30-minute aim and the 180
       CPU-minutes are still missed (``ci_time`` in ``signoff/pending``).
   * - R20
     - high
     - slow_cold. A tap within its 10 fF budget lowers the transistors by
       about 0.4 %, which the model does not see, and takes model_wide past
       1 % where the model already reads high.
     - The model's fixture drives divider_tap, loaded by its first stage
       and that by the second, through its own probes on TP and TN with the
       same floating sine as core_pair, and prints it as the term ``tap``.
       The tap runs in decks of its own, with stork_core reduced to the
       drive, because its stages cost as much as the core's blocks.
     - Rows ``model_wide`` and ``model_fine`` with the tap in the model's
       fixture.
     - At tt the tap term is 2.15 fF and 0.014 mS (wide, VTUNE 0.2 V), and
       the model's worst errors are 0.696 % wide and 0.194 % fine (model
       bench at tt, commit db58f62), against 0.694 and 0.196 % before.
   * - R21
     - medium
     - slow_cold, VTUNE 0.2 V. With 40 dB of tap isolation a common-mode
       divider product reaches CN as the carrier does and stands near
       -23 dBc there, and the load removes little of it.
     - Common-mode products at TP and TN at least 45 dB below the carrier's
       common mode there, differential products within 2 GHz of the tank
       frequency at least 50 dB below the swing, and spurs at RFOUT at most
       -30 dBc (goal -40 dBc) over the four-period window.
     - Rows ``divider_spurs`` (binding), ``review_divider_spurs``,
       ``review_tap_cm_products`` and ``review_tap_products`` of the divider
       bench.
     - Largest product at RFOUT -75.5 dBc (fast_hot, VTUNE 1.0 V), at TP and
       TN -91.5 dB common mode and -79.6 dB differential (divider bench at
       five corners, VTUNE 0.2 and 1.0 V, commit b98e44e at tt, slow_cold
       and slow_hot, commit 41b55ac at the fast corners). The schematic has no shared ground or substrate
       path between the prescaler and the tank, so these figures hold only
       the coupling through the tap and the supplies.
   * - R22
     - medium
     - Eight VPARK taps cannot span the trim. Over the five corners the codes
       must move the fine range by at least 1.03 GHz in steps of at most
       150 MHz.
     - TRIM[3:0] with sixteen taps spaced in frequency, each step at most
       150 MHz at the corners that use it, and the lowest tap at or above
       0.2 V.
     - The trim search over the sixteen VPARK taps at every corner,
       printing the code, the fine range and its margin.
     - Not built yet (``band_trim`` in ``signoff/pending``).
   * - R23
     - medium
     - slow_cold. The model reads the fine range about one step high, so
       between two neighbouring codes it picks the one that misses
       24.125 GHz on the transistors. Its 1 % tolerance (241 MHz) is wider
       than the fine range's half-width.
     - The trim search takes the model's code as a first guess, simulates
       the transistors at it and its neighbours, keeps the code with the
       most margin and prints the model's offset.
     - The trim search at every corner, with the code checked on the
       transistors.
     - Not built yet (``band_trim`` in ``signoff/pending``).
   * - R24
     - high
     - fast_hot, VTUNE 0.9 V, and fast_cold, VTUNE 0.8 V. Q3 carries 17.3 to
       17.4 mA through about 40 collector contact equivalents, 0.43 to
       0.44 mA each against the process specification's 0.3 mA per contact.
     - The current is spread over more contacts (two mirrored cells, or
       another plain split) so that no contact carries more than 0.3 mA at
       any corner, with the bias re-centred.
     - Binding row ``buffer_contact_current`` at both fast corners, from the
       output bench (80 contacts, counted in ``benches/post/measure.py``).
     - Q3 is two cells of eight emitters. 0.205 mA a contact at fast_hot
       (clean-clone run of commit 678baaf).
   * - R25
     - medium
     - Every corner. QB has ten times the emitter degeneration of each of
       Q3's emitters, so the current ratio runs from 16.2 (slow_hot) to 29.7
       (fast_cold) against 8.
     - QB is a scaled replica of Q3 (emitter count, emitter resistor and
       base feed in one ratio), and ``buffer_dc`` loads Q3 through the load
       feed as the VCO does.
     - ``buffer_dc`` printing the current ratio at five corners, as the
       stretch row ``review_bias_ratio`` within 10 % of the emitter ratio,
       and ``review_bias_ratio_mismatch`` with eight samples at tt.
     - QB is a replica of one sixteenth. Ratio 15.98 to 16.06 over the five
       corners, sigma 5.9 % under mismatch (``buffer_dc``, schematic, run of
       commit 678baaf; OS3).
   * - R26
     - medium
     - fast_cold, VTUNE 0.8 V. Into 100 ohm (VSWR 2) Q3 peaks at 1.454 V,
       and with RFOUT open at 1.92 V.
     - Every VCE at most 1.5 V into any VSWR 2 load at the fast corners
       while the output row holds at slow_hot, and a datasheet that states
       the allowed load.
     - Binding rows ``vce_peak_vswr`` (fast_cold, VTUNE 0.8 V) and
       ``vce_peak_vswr_hot`` (fast_hot, VTUNE 0.9 V) over four phases, and
       stretch rows ``review_return_loss``, ``review_open_vce`` and
       ``review_load_pulling``.
     - 1.433 V at fast_cold into 40 - 30j ohm (1.429 V into 100 ohm),
       1.675 V open (missed stretch row), return loss 10.6 dB and pulling 76.0 MHz at tt (run of commit
       678baaf).
   * - R27
     - medium
     - slow_hot, wide, VTUNE 0.2 V. IREF at 80 uA gives -10.80 dBm, and at
       fast_cold 130 uA with VTUNE at 1.2 V takes the varactor oxide to
       1.664 V, over its 1.65 V rating.
     - The IREF range of the datasheet is measured on the design at every
       corner, with 100 uA +- 20 % as the goal.
     - Stretch rows ``review_iref_low_wide``, ``review_iref_low_fine``,
       ``review_iref_high_vce`` and ``review_iref_high_oxide`` in ``make
       margins``, and ``make iref-range`` at every corner.
     - -11.17 dBm at 80 uA (wide, slow_hot, VTUNE 0.2 V, missed), 1.435 V
       and 1.593 V at 120 uA (fast_cold), run of commit 678baaf; the range
       is in the datasheet (OS1).
   * - R28
     - medium
     - tt, VTUNE 0.6 V. The carrier follows the supply at -3.0 GHz/V (wide)
       and -1.6 GHz/V (fine), because the varactor gates and VPARK follow
       VDD. Supply noise of 30 nV/rtHz at 1 MHz alone would give about
       -84 dBc/Hz.
     - With the band trim, the varactor gate bias and VPARK are referred so
       that supply noise reaches the varactors far less at the loop's
       offsets, by a filter well below 1 MHz with a fast-start path or by a
       reference that does not follow VDD.
     - The ``pushing`` bench in both ranges at tt at VDD - 60 mV and + 60 mV,
       with the AC transfer at 1 MHz, and its stretch rows ``pushing_*`` and
       ``supply_noise_*``.
     - -3172 MHz/V (wide) and -1733 MHz/V (fine), the same at 1 MHz, so
       30 nV/rtHz adds -83.4 and -88.7 dBc/Hz (run of commit 678baaf). The
       cure comes with the band trim (``supply_pushing`` pending).
   * - R29
     - high
     - A clean-clone ``.ci/run`` of commit 7a57897 took 2599 s and 275
       CPU-minutes alone on 8 cores, so on a machine of 2 cores CI would
       stop at 120 minutes. Nearly every window waited for a bias time
       constant of about 4 ns: the parked pair's control node and the
       varactor gates in the fine range (windows from 20 ns), the prescaler's
       stage biases and cml_to_cmos's input coupling (divider windows from
       18 ns, the start-up ratio from 28 ns).
     - Biases that settle within about 1 ns: the varactor gate resistors
       across their coupling capacitors, shorter control paths and a stiffer
       VPARK divider, and the prescaler's ladders and converter input sized
       for about 1 ns (notes on the varactor bias settling and on the
       prescaler's drifting delay). Each window then opens where a longer one
       moves every figure by at most a tenth of its margin (tuning from 4
       and 5 ns, the divider from 8 ns, start-up to 21 ns), the vco bench
       runs at 2 ps, the output bench at 1.5 ps and start-up at 3 ps, and the
       model takes the tap from one grid a corner and runs its driven decks
       at 2 ps with their susceptance read as at 1 ps (notes on the windows
       of the settled biases and on the prescaler front's load; the model's
       documentation, section Step). The second divider stage is replaced by
       its clock-input load outside the divided-output benches, and DIV32's
       clock load runs as one inverter of four.
     - The clean-clone run timed with ``/usr/bin/time -v`` beside commit
       7a57897 on one machine.
     - Commit b9db5b7: 1559 s and 151.8 CPU-minutes alone on 8 cores;
       commit 7a57897 on the same machine 4077 s and 459.6 CPU-minutes in
       the run before it and 3833 s and 437.1 CPU-minutes right after it,
       0.33 to 0.35 of its CPU time, with the same verdicts row for row.
       With stork_ctrl, commit edec097 took 2524 s and 245.4 CPU-minutes
       and commit 7b7df8a, run after it, 1716 s and 181.3, with the tuning
       bench at a corrected 2 ps, the startup bench at 4 ps, the model's
       transistors at a corrected 1.5 ps and the DIVOUT pass at 10 ps (note
       on the cost of the sign-off). On 2 cores it took 105.5
       minutes. Commit 803bb55, with shorter model, output, tuning, vco,
       power and noise runs and the output's peaks read without the rows
       that ``linearize`` extrapolates, passed in 59.8 minutes on 2 cores,
       and on 8 cores in 1105 s and 120.9 CPU-minutes, 0.82 of commit
       d994fec run right before it, above the 0.75 aimed at, which stays
       pending as ``ci_cost``.
   * - R30
     - medium
     - fast_hot, wide, VTUNE 0.2 V. The first stage needs 71.5 to 87.6 mV
       per side on the mismatch samples against the tap's 121.4 mV, 2.8 dB
       of margin, and one band edge is thin at every corner.
     - The tap and first stage redesigned so that the chain divides with at
       least 6 dB of margin over every carrier that VTUNE 0 to 1.2 V reaches,
       at every corner and mismatch sample.
     - A binding row ``prescaler_margin`` from a bench that drives the tap
       from the tank's impedance, at five corners and 8 samples at the two
       weakest.
     - Not built yet (``prescaler_margin`` in ``signoff/pending``).
   * - R31
     - medium
     - With TP and TN idle DIV32 free-runs on the wrong side of the weak
       edge (0.862 GHz at fast_hot, 0.685 GHz at slow_cold), so a loop that
       loses the first stage drives VTUNE to a rail.
     - The margin of R30 over the whole VTUNE span that a charge pump can
       drive, and the datasheet states the span over which DIV32 follows
       and the free-running rate.
     - The ``prescaler_margin`` row over that span.
     - Not built yet (``prescaler_margin``).
   * - R32
     - low
     - slow_hot, a 60 mV step of VDDD moves DIV32's edges by about 47 ps,
       because the prescaler's tails come from a resistor mirror on VDDD.
     - A prescaler bias that does not follow VDDD, and the delay sensitivity
       and its phase noise in the datasheet.
     - A bench of the delay sensitivity.
     - Not built yet (``divider_delay_supply`` in ``signoff/pending``).
   * - R33
     - low
     - Every corner. The divider_tap bench reads 2 to 3 ns after its start
       from a 10 ohm source, 0.7 dB above the clock that the tap gives in
       the circuit.
     - Read after the input coupling has settled, from the tank's own
       impedance.
     - The tap bench against the divider bench's clock at one corner, in a
       note.
     - Not built yet (``tap_bench_settle`` in ``signoff/pending``).

Output over the five corners
----------------------------

On the extracted core the buffer was a common-emitter stage with 13 ohm of
rsil in its emitter and a bias that follows (VDD - VBE)/R. Its gain from CN
to the collector fell from 5.7 at fast_cold to 2.6 at slow_hot, because the
rsil resistor rises by 18 % at 85 C and the emitter resistance VT/IC of a
3 mA transistor is as large as the degeneration. With the tank line, feed and
centre-tap loss in ``spice/stork.spice`` the output spanned -14.2 dBm
(slow_hot, wide, VTUNE 0.2 V) to -1.3 dBm (fast_cold, fine, VTUNE 1.0 V), and
the tank swing fell to 0.28 V per side at the slow corners.

The buffer is changed as follows, with plain blocks and the buffer still
biased from a resistor mirror.

- Q3 runs near the peak of its transit frequency, 7.7 to 19 mA over the
  corners, with 2.8 ohm of rppd in its emitter (nine 8 x 0.5 um segments).
  Near that peak its gain at 24 GHz changes little with current, and its
  input capacitance, which grows with current, loads CN most where the core
  carrier is strongest. The stage therefore compresses the corner spread
  instead of adding to it.
- The mirror resistor RT and the bias emitter resistor are rppd (388 and
  225 ohm), whose temperature coefficient is near zero. The bias emitter
  drop, less the small drop under Q3, sets the current of Q3.
- The load inductor is fed from VDD through 25 ohm of rppd in
  ``spice/stork.spice``, with the load decoupling on the inductor side. The
  collector then sits lower by the buffer current times 30 ohm, most at the
  fast corners where that current is highest, so the peak VCE stays low
  without the emitter lift. RD and its bypass CE are removed, and the
  headroom that they took goes to the mirror.

A run of the output bench on the extracted core of commit 28b87d3, with the
new buffer values substituted into its netlist and the lossy tank in place,
gave -8.1 to -0.4 dBm over the five corners and VTUNE 0.2 and 1.0 V
(7.7 dB), a highest VCE of 1.23 V, a lowest Q3 VCE of 0.30 V (fast_cold) and
16.3 mA from the supply at tt (19.6 mW). The rows of the change's review
follow the table of the second review.

Cases from the second review
----------------------------

A second reading of the STORK architecture found four more cases. Each was
checked with a short run where one served.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - S1
     - high
     - Every row but one ran on the schematic, so a drawn core that shifts
       the tank or breaks its symmetry would pass. 40 fF more per side moves
       the carrier by about 415 MHz and the fine range off 24.125 GHz.
     - In ``signoff/stork.toml`` the drawn stork_core replaces its four
       leaf cells, with its layout and ``parasitics = "c"``, so that every
       row runs on the extracted core. ``signoff/stork_core.toml`` judges the
       drawn block alone (DRC, LVS and its one row).
     - ``signoff run`` of both configurations.
     - The lock holds 27 binding rows. The 19 that are built are met on the
       extracted core, and so are the project's own two. The three rows of
       the divided output (``prescaler_wide``, ``prescaler_fine``,
       ``divout_ratio``) and the five of the control logic (``ctrl_bench``,
       ``ctrl_reset``, ``ctrl_routed``, ``ctrl_setup``, ``ctrl_hold``) are
       not built yet and stand in ``signoff/pending``.
       ``signoff/stork_core.toml`` ends in SIGNOFF PASS.
   * - S2
     - high
     - The 24 GHz common mode returned through an ideal supply. Through
       0.5 nH of supply wiring the first cut gave -12.8 dBm at tt and
       -16.7 dBm at slow_cold, VTUNE 0.2 V, while every row passed.
     - Decoupling inside ``stork`` and the 0.5 nH feed in every bench, as
       for R10.
     - Every bench through ``benches/fixture.spice``; row ``supply_1nh``.
     - Carrier at VTUNE 0.6 V -1.13 dBm at tt and at worst -5.05 dBm
       (slow_hot) through 0.5 nH, and -1.12 and -5.05 dBm through 1 nH.
   * - S3
     - medium
     - A model fitted to the oscillator that it is checked against can
       hardly fail: with the reference VTUNE at the centre of the fine range
       a model with no fine varactor still lands within 0.75 %.
     - The model takes no parameter from the oscillating VCO. It reads the
       tank, the leaf cells in one fixture and the extracted capacitance at
       the corner in hand.
     - The model bench (rows ``model_wide``, ``model_fine``).
     - Worst error 0.86 % (wide) and 0.44 % (fine), both at slow_cold and
       VTUNE 1.0 V.
   * - S4
     - medium
     - The fundamental rows ran at VTUNE 0.6 V only, where the carrier can
       be strongest.
     - Both fundamental rows run at VTUNE 0.2, 0.6 and 1.0 V with 8 mismatch
       samples each, and the worst value is judged.
     - Output bench, rows ``fundamental_wide``, ``fundamental_fine``,
       ``review_cn_fundamental``.
     - Worst of 24 samples -39.9 dBc (wide) and -41.7 dBc (fine), both at
       tt and VTUNE 1.0 V. At CN the worst is -33.7 dBc (tt, VTUNE 0.2 V).

Review of the output change
---------------------------

The change above was read and simulated before it was built into the drawn
core, on the extracted core of commit 28b87d3 with the new buffer values, the
rppd load feed and the lossy tank substituted into its netlist, and with small
DC decks of the bias at each corner. The review ran the output deck of that
commit (a 5 to 6 ns window), the start-up deck at slow_cold with two
mismatch seeds, and the fundamental at tt with four. It did not run the VTUNE
points between 0.2 and 1.0 V at the fast corners, the full eight-sample
mismatch runs, supply steps or ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - O1
     - high
     - Twice the tank line, feed and centre-tap loss at slow_hot, wide,
       VTUNE 0.2 V gives -11.47 dBm, with 18.1 mV at CN and 0.227 V of tank
       swing.
     - None in the buffer. A larger bias emitter resistor gave -11.44 dBm,
       and 10 % more tail current -10.02 dBm at the cost of the core pair's
       saturation at fast_cold. The row stays a printed miss with its
       figure.
     - Stretch rows ``line_loss_output_wide`` and ``line_loss_output_fine``
       at slow_hot and slow_cold.
     - Twice the loss gives -10.80 dBm (wide, slow_hot, VTUNE 0.2 V), a
       missed stretch row, and -7.76 dBm (fine).
   * - O2
     - medium
     - The loop-inductance rows ran at slow_cold only, while slow_hot is now
       the lowest corner (-8.58 dBm at 80 pH against -6.43 dBm at
       slow_cold).
     - The loop rows run at slow_hot and slow_cold.
     - Stretch rows ``loop_output_wide`` and ``loop_output_fine``.
     - At 20 and 80 pH at worst -8.27 dBm (wide) and -6.17 dBm (fine), both
       at slow_hot, VTUNE 0.2 V and 80 pH.
   * - O3
     - low
     - Q3 carries 7.7 mA at slow_hot and slow_cold, below the 8 mA that the
       note and the current row stated.
     - The stated range is 7.7 to 19 mA, and ``review_buffer_current``
       spans 7 to 22 mA. At 9.2 mA and slow_hot the transit frequency is
       218 GHz against its 222 GHz peak.
     - ``buffer_dc`` bench, row ``review_buffer_current``.
     - Q3 at 7.60 to 16.45 mA in ``buffer_dc`` at its DC point over the
       five corners, with the two cells and the replica bias (run of commit
       678baaf); 7.78 to 19.83 mA with the single cell.
   * - O4
     - low
     - ``review_cn_carrier`` (65 mV at slow_cold) reads 31.6 mV. The budget
       assumed a buffer gain of 2.6, and the gain is now about 7.
     - None. The row keeps the budget of the STORK architecture (section
       Operating point and budgets) and is printed as missed, and the output
       margin row at -8.5 dBm carries its purpose.
     - Rows ``review_cn_carrier``, ``margin_output_wide``.
     - CN carrier 33.8 mV (slow_cold, VTUNE 0.2 V), a missed stretch row.
       The output margin rows are met at all five corners.
   * - O5
     - low
     - At the fast corners the core pair reaches 0.209 V of VCE and 0.649 V
       of forward base-collector voltage, and Q3 0.294 V, below the 0.4 V
       from which the model card is fitted. The old design gave 0.137 V and
       0.727 V for the core pair.
     - None needed for a row: the highest VCE is 1.17 V and the fast-corner
       output at least -4.0 dBm. Recorded as a limit of the model card.
     - Rows ``review_core_vce``, ``review_core_vbc`` and
       ``review_buffer_saturation`` at both fast corners.
     - Core pair at lowest VCE 0.198 V (fast_hot) and highest forward
       base-collector voltage 0.663 V (fast_cold), both at VTUNE 1.0 V,
       missed stretch rows. Q3's lowest VCE is 0.312 V (fast_cold, VTUNE
       1.0 V).

Cases that were worked and did not fail: the mirror's headroom at slow_cold
and slow_hot (VBUF 0.979 and 0.936 V, 0.16 and 0.20 V across RT, Q3 at least
0.467 V under swing); the output over the five corners at VTUNE 0.2 and 1.0 V
(-8.16 to -0.78 dBm); start-up at slow_cold in both ranges at VTUNE 0.2 and
1.0 V (started by 8 to 10 ns, settled output at worst -6.3 dBm); the
fundamental at tt (worst -32.8 dBc); 19.6 mW at tt; Q3 within the 28 mA of
eight emitters at 1.32 V (the review read at most 21.6 mA; a DC deck of the
buffer of commit ac35832 at fast_cold and 1.32 V, collector at VDD as in that
commit's buffer_dc, gives 22.83 mA); current density in every rppd at
most 0.80 mA/um against 1.2 mA/um; the buffer current from 1.14 to 1.26 V
(32 mA/V at tt); the 1 nH supply feed (-8.15 dBm at slow_hot); the tank
coupling at 0.25 and 0.35 (-8.67 and -7.80 dBm at slow_hot); and Q3's
self-heating, which the kit model includes (estimated here at about 18 K at
fast_cold; the review of the output stage as built read 19.1 to 20.9 K at the
fast corners, finding R24).

Review of the model, its tests and its documents
------------------------------------------------

The signed-off design of commit 1e23b8e was read through its model, its tests
and its documents. The model takes nothing from the oscillating VCO, and its
comparison was found fair, but the cases below were shown. Each repaired test
is paired with a planted test bug in ``tests/mutations/``, and
``tests/test_mutations.py`` applies each one to a copy and requires the named
tests to fail, while the unpatched copy passes them.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - M1
     - high
     - ``pytest.approx`` keeps an absolute tolerance of 1e-12, so a
       capacitance of 250 fF passed where 500 fF was expected. Removing the
       halving of the pin currents in the describing function, or doubling
       the TP-TN term of the port capacitance, left every test passing. The
       known-capacitor test drove half the current into each pin, which the
       code rightly read as 250 fF.
     - Every small value is compared with a relative tolerance and no
       absolute one. The known-capacitor test drives the whole current in at
       TP and out at TN, and a second case takes a capacitor from TP alone to
       a quiet node, which reads a quarter.
     - ``test_admittance_of_a_known_capacitor``,
       ``test_values_with_suffixes``, ``test_differential_capacitance``;
       planted bugs ``admittance_full_current``, ``tank_pair_doubled``,
       ``femto_doubled``.
     - Each planted bug fails its tests (``make test``).
   * - M2
     - high
     - The tank's line, feed and line-load terms set the model's frequency
       and had no known answer. Doubling the feed, (1 + k) for the lines and
       a swapped sign of the line load's susceptance each left every test
       passing.
     - Known LC answers for each term: 200 pH and two 20 pH feeds against
       500 fF, two 30 pH lines coupled by 0.2, 100 fF of line load on each
       side adding 50 fF across the tank, and the impedance of a line in
       front of the line load.
     - ``tests/test_tank.py``; planted bugs ``tank_feed_doubled``,
       ``tank_line_coupling_added``, ``tank_line_load_sign``.
     - Each planted bug fails its tests.
   * - M3
     - medium
     - Nothing tested the extracted-capacitance path (net resolution, the
       sorting of capacitors, the fixture's probes) or the pairing of model
       and transistor points. A core instance whose cell was missing sent
       its nets to the floating metal without a word.
     - A small extracted core in ``tests/cases/model/`` with a capacitor that
       must be counted once and one on floating metal. A missing cell now
       fails the bench. The pairing is a function of its own.
     - ``tests/test_fixtures.py``, ``tests/test_bench.py``; planted bugs
       ``port_cap_counted_twice``, ``floating_metal_counted``,
       ``instance_path_dropped``, ``missing_cell_left_out``,
       ``port_cap_behind_block_probe``, ``pairing_swapped``,
       ``pairing_by_position``.
     - Each planted bug fails its tests.
   * - M4
     - low
     - Several tests of a bad input checked that it failed, not why, so a
       failure for another reason passed.
     - Each such test checks the message.
     - ``tests/test_measure.py``, ``tests/test_leeson.py``,
       ``tests/test_model.py``; planted bugs ``nan_accepted``,
       ``bias_sign_lost``.
     - Each planted bug fails its tests.
   * - M5
     - low
     - The test inputs did not say how they were made.
     - ``tests/cases/README.rst`` gives each case and how it was made, or
       says that its origin is not recorded.
     - Read.
     - Seven wave cases and three model cases have no recorded origin.
   * - M6
     - medium
     - The model copied the tank inductor's equations for its half
       inductance and loss, and the noise bench took 284 pH and Q 15 typed
       into ``signoff/stork.toml``.
     - The model reads the elements of ``tank_inductor`` (``lp``, ``ln``,
       ``rp``, ``rn``, ``kpn``) and checks their wiring. The noise bench
       takes the tank from the same reader.
     - ``tests/test_tank.py``; planted bugs ``tank_mutual_dropped``,
       ``noise_tank_without_lines``; noise bench (row ``phase_noise``).
     - 224 pH differential, 287.25 pH with the lines and feeds (284.12 pH before the buffer was redrawn as two cells), Q 15.
   * - M7
     - medium
     - The frequency search ran over a fixed 9 to 15 GHz.
     - The window runs from the resonance of the tank's inductance with the
       blocks' largest capacitance, less 25 %, to that with their least, plus
       25 %, and a point without a zero in it fails with the window named.
     - ``tests/test_tank.py``; planted bug ``window_margin_lost``.
     - Each planted bug fails its tests.
   * - M8
     - medium
     - The blocks were measured at one frequency and the solution was never
       compared with it. The wide range at VTUNE 1.0 V solved 0.255 % away
       from its tables at tt and 0.370 % at fast_cold (model bench of commit
       1e23b8e).
     - A solution more than 0.1 % away from its tables' frequency takes its
       tables again there, up to twice, or fails the bench.
     - ``tests/test_tank.py``; planted bug ``table_shift_halved``; model
       bench figure ``table_shift_pct``.
     - 0.046 to 0.094 % left over the five corners, and model_wide at tt
       0.694 % against 0.674 % before (``bash .ci/run`` of commit 0dfea92).
   * - M9
     - medium
     - The capacitors from TP and TN to the ports entered only the
       differential sum, so the fixture's common mode lacked them.
     - They sit in the fixture behind the parasitic probe (commit f8b2d3d).
     - ``test_caps_to_ports_join_the_parasitic_probe``,
       ``test_fixture_places_probes_and_capacitors``; planted bug
       ``port_cap_behind_block_probe``.
     - Each planted bug fails its tests.
   * - M10
     - medium
     - The documents said that the model reads high where the varactors are
       steepest, while it reads low at the bottom of the wide range at every
       corner.
     - Explained with a run. The drawn wide pair, driven inside the whole
       drawn core as the fixture drives its schematic, reads 5.0 to 6.2 fF
       less at VTUNE 0.2 V and 3.0 to 7.5 fF more at 1.0 V (see the model's
       documentation). The rest of the high reading at 1.0 V, 0.14 to
       0.21 %, is not explained.
     - Hand runs of the drawn core at the model's drive, commit 1e23b8e.
     - At VTUNE 0.2 V the wide term alone gives -0.36 to -0.50 % against
       model errors of -0.33 to -0.53 % over the five corners.
   * - M11
     - low
     - The documents disagreed with each other and with the pending list:
       row S3, the count of binding rows, figures without their run, an
       undefined Typical column, several CI times.
     - Every figure names its run, the columns are defined once, the README
       says what the pending list holds, and the CI time stands once in the
       README.
     - Read.
     - This table.

Review of the prescaler as built
--------------------------------

The prescaler as built departs from the architecture's plan in six ways: the
CML latches run with about 0.6 V of load drop, not 0.25 V, with their clock
pair and tail in triode at 1.14 V and -20 C; cml_to_cmos is two AC-coupled
CMOS inverters held at a replica inverter's threshold, with weak
cross-coupled keepers, in place of a differential-to-single-ended amplifier;
the tap's tail runs in triode at DC until the tank swing lifts its emitter;
every stage current comes from a resistor mirror on VDDD and follows it;
stages 2 to 4 carry larger loads for slow_hot; and DIV32 is loaded by the
clock inverters of four kit flip-flops and 20 fF. One reviewer who had no
part in the design read the cells, the benches and the notes, and ran the
tap and sensitivity benches at every corner and hand decks of the tap and the
four stages driven by a sine in place of the tank (10 ohm per side, 0.28 to
0.38 V peak per side), on commit b98e44e. The whole divider, startup and
model benches were not run by the reviewer.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 22 22 18

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - P1
     - medium
     - The tap's bench loaded it with 15 fF per side, while the first stage,
       loaded by the second, takes about 94 fF and 0.7 to 1.1 mS at 12 GHz.
       With the real stages the clock per side is 65 mV at slow_cold and
       70 mV at slow_hot (0.28 V from the tank), against 179 and 187 mV in
       the bench and the 0.15 V that the architecture budgets. The chain
       then divides only near the first stage's own free-running rate. At
       slow_hot it gives a ratio of 34.07 at 12.8 GHz and still divides at
       12.65 GHz, about 3 % above the tank's highest frequency there
       (12.27 GHz), and the 10.5 to 13.5 GHz band is not covered (fast_hot
       at 10.5 GHz and slow_hot at 13.5 GHz fail).
     - The tap bench is loaded by the first two stages and 34 fF for the
       third stage's input, and prints the clock as the stretch row
       ``review_tap_clock``. The clock itself is not raised yet: the tap's
       output is set by its current into the stage's input capacitance,
       and the 6 mA budget leaves no current for it. Open on the pending
       list as ``tap_clock``.
     - Tap bench at five corners; divider bench at five corners.
     - 68 to 114 mV per side (slow_cold to fast_cold, tap bench, commit
       fc8b628). The divider bench divides by 32 at every corner, both
       ranges and VTUNE 0.2 and 1.0 V.
   * - P2
     - low
     - VDDD's 5 pF of plain cap_cmim on the 0.5 nH feed rang near 3.1 GHz,
       the second stage's output rate, with 31 mV peak to peak at tt and
       44 mV at fast_hot, steady from 4 to 16 ns. No row failed.
     - Half of the decoupling sits behind the damping unit's rsil, as on the
       tank's decoupling (``decoupling_digital``).
     - Divider bench at tt and slow_hot after the change.
     - Ratio 32.000 to 32.001, duty 49.7 to 50.2 %, largest product at
       RFOUT -100.8 dBc (divider bench at tt and slow_hot, VTUNE 0.2 and
       1.0 V, commit 4d2e275).

Cases that were worked and did not fail: the division and duty cycle of the
four stages and cml_to_cmos at the fast corners with the final sizes
(31.998 to 32.006, duty 50.1 to 50.2 %); the prescaler's current (5.35 mA at
tt, 7.3 mA at fast_hot, where no row applies); the tank load with the real
first stage (4.28 to 4.65 fF and 0.032 to 0.033 mS per side); four mismatch
seeds of the tap and the stages at slow_cold, 12.2 GHz, which all divided;
the settling of the divided period (about 3.8 ns), which fits the divider
bench's windows; the stand-in loads of the third stage's input (34.4 fF
measured at 3 GHz) and of DIV32.

Review of the faster biases
---------------------------

The bias networks that were changed for R29 (varactor gate resistors across
their coupling capacitors, the range switch and VPARK divider, the
prescaler's ladders and cml_to_cmos's input) were read and run by a reviewer
that had no part in them, on the extracted core of commit 44a845c against a
rebuild of commit 7a57897. It ran the startup bench at slow_cold with eight
samples, hand decks of the switch and the pairs, cml_to_cmos alone with 16
mismatch seeds at slow_cold, power-down and leakage decks, and ``.noise`` of
the varactor bias at 1 MHz. It did not run ``signoff run``, the tuning and
model benches, the divider bench at VTUNE 0 and 1.2 V, the whole prescaler
with mismatch, the output bench with mismatch, or ``make margins``.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - B1
     - high
     - Startup at slow_cold, VTUNE 1.0 V, sample 5, wide: the last DIV32
       edge fell 3.1 ps after the carrier's last edge, so the DIV32 settling
       time could not be read and all four start-up rows read as not
       measured.
     - ``div32_settle`` counts only the DIV32 edges inside the carrier's
       own edges, as the ratio window already did.
     - ``tests/test_measure.py``,
       ``test_div32_edge_in_the_carriers_last_period_is_left_out`` (fails
       without the fix); startup bench, 16 runs.
     - Every start-up run is measured in the clean-clone run of the README.
   * - B2
     - medium
     - RANGE left open at power-on (slow_cold, VTUNE 0.6 V): the pin couples
       up to 0.78 V through the 96 um of transmission-gate gates and falls
       only through the 0.15/10 um pull-down (0.26 V at 35.5 ns), so the
       wide range is reached after more than 36 ns. The old design was also
       unsettled at 35.5 ns.
     - Not built: an input inverter that alone loads the pin, a second one
       for the gates, and a pull-down of a few uA; with a transient of the
       open pin in ``range_open``.
     - Pending row ``range_open_wake``. The datasheet states that RANGE
       must be driven for a fast wake-up.
     - Open.
   * - B3
     - medium
     - cml_to_cmos with 16 mismatch seeds at slow_cold: the worst duty error
       is 8.30 % with the row's 1 kohm drive (old 6.61 %) and 18.2 % through
       stage 4's own loads (old 12.1 %); the gate sits only 4 to 11 mV from
       CENTRE before each edge.
     - Not built: a longer gate time constant or inverters sized for offset;
       the old coupling with the new second stage gave 5.6 % through 3.7
       kohm in the reviewer's hybrid runs. The cml_duty_error row runs no
       samples.
     - Pending row ``cml_duty_mismatch``.
     - Open.
   * - B4
     - medium
     - Wide range, slow_cold, VTUNE 0.6 V, RANGE driven low: the carrier is
       within 2 MHz only from 21.6 ns after power-on, because both devices
       of the transmission gate are near threshold there (776 ohm). The
       schematic and two notes gave 250 ohm at mid-rail.
     - The datasheet states the wake-up at mid-rail; the schematic text and
       the notes give 307 ohm at VPARK and 776 ohm at 0.6 V.
     - Startup bench prints the settling times at VTUNE 0.2 and 1.0 V; the
       mid-rail case is the reviewer's deck, not a bench.
     - 21.6 ns at VTUNE 0.6 V (reviewer's run); see the datasheet's
       wake-up table for the bench's figures.
   * - B5
     - low
     - The phase-noise row takes ``.noise`` at 12 GHz and leaves out the
       varactor bias noise that the varactors turn into FM: 5.82 nV/rtHz at
       1 MHz on the parked pair's control (fine, slow_hot), about -95.5
       dBc/Hz, so the total is about -94.0 dBc/Hz against the -92 dBc/Hz
       row.
     - Not built: the FM term in the noise bench.
     - Pending row ``phase_noise_fm``.
     - -99.4 dBc/Hz without the term (noise bench); about -94 dBc/Hz with
       it, estimated by the reviewer.
   * - B6
     - low
     - Figures of the documents: the transmission gate's 250 ohm, and the
       gate-loss note's "about 3 times" (2.0 to 2.6 measured).
     - Corrected in ``xschem/range_switch.sch`` and the notes on the VPARK
       start-up, the varactor bias settling and the varactor gate loss.
     - Reading of the documents.
     - Corrected.
   * - B7
     - low
     - With VDD off and VTUNE held at 1.2 V through 1 kohm the pin draws
       0.47 to 0.66 mA (old 0.39 to 0.49 mA) through the transmission gates
       and their n-well.
     - The datasheet states that VTUNE and RANGE must not be held above VSS
       while VDD is off.
     - Reviewer's power-down decks.
     - Stated in the datasheet.
   * - B8
     - low
     - VTUNE pin leakage at fast_hot: 487 nA at VTUNE 0 V with RANGE low
       (old 428 nA), at most 145 nA inside 0.2 to 1.0 V, mostly gate
       tunnelling of the varactors.
     - The datasheet gives the pin current.
     - Reviewer's leakage decks.
     - Stated in the datasheet.

Cases that were worked and did not fail: the varactor oxide (at most
1.602 V at fast_cold, VTUNE 1.2 V, against the 1.65 V rating, and 1.600 V
during power-on); the gate's DC level (1.4 mV below VDD) and its settling
after a step (0.89 to 1.14 ns); the gate resistors' loss (4.4 to 5.8 kohm
differential where the varactor is largest, against 4.0 kohm before) and
current (0.34 mA/um against 1.2 mA/um); the tank's common mode (40.1 to
43.8 ohm, resonance 0.1 GHz lower); the VPARK divider (0.64 mA at most,
0.32 mA/um); the start-up rows (every run starts, wide -5.71 to -3.28 dBm and
fine -2.70 to -1.98 dBm, ratio error at most 0.00027 %); the prescaler's
tails (within 1 to 2 % of before) and first-stage sensitivity (127.78 mV at
fast_hot against 150 mV); the converter with its input stopped (DIV32 holds
its rail within 45 uV for 30 ns).

Output stage with two cells and a replica bias
----------------------------------------------

Findings R24 to R26 are answered by one change of the buffer, written here
before the core is redrawn. The trial figures come from ``signoff sim`` of
the output and output_load benches on the extracted core of commit ac35832
with Q3 replaced in its netlist by two cells of eight emitters (their
wiring not counted), and from small DC decks of the bias at each corner.

- Q3 becomes two npn13G2 cells of eight emitters, one each side of the
  core's axis with CN between them. Each emitter has one collector contact
  bar of 1.65 x 0.16 um, which holds five contacts at the 0.18 um spacing,
  so the pair has 80 contacts and stays within the process specification's
  0.3 mA a contact up to 24 mA. RE becomes eight 8 x 0.5 um segments of
  rppd in parallel (3.1 ohm).
- QB becomes a replica of Q3 at one sixteenth of its size: one emitter, two
  of the same 25 ohm segments in series under it, and a base feed RC of
  sixteen times Q3's RB, heads counted (31.5 kohm against 1.97 kohm). The
  emitter, emitter resistor and base feed of both transistors then stand in
  one ratio, so Q3 carries sixteen times QB's emitter current whatever the
  HBT corner (15.93 to 16.04 in the DC deck, collector fed as in stork).
  RT (370 ohm) sets 7.6 mA at slow_cold and 16.4 mA at fast_hot, 0.21 mA a
  contact.
- The current now follows (VDD - VBE)/RT alone, so it spans 2.2 to 1 over
  the corners, and sixteen emitters at 0.5 to 1 mA each no longer compress
  the gain at the fast corners by high injection as the single cell did.
  The load feed grows from 25 to 30 ohm, so the collector sits lower where
  the current is highest and the peak VCE into a VSWR 2 load stays
  inside 1.5 V.

Trial figures: the output is -8.36 dBm at slow_hot (wide, VTUNE 0.2 V),
-2.58 dBm at tt (wide, VTUNE 0.6 V) and +1.09 dBm at fast_cold (wide,
VTUNE 0.8 V). Into the four VSWR 2 loads of the output_load bench (100 ohm,
40 + 30j, 25 and 40 - 30j ohm at 24.1 GHz) the highest VCE is 1.398 V at
fast_cold, VTUNE 0.8 V, and 1.200 V at fast_hot, VTUNE 0.9 V, both on Q3
into 100 ohm, and 1.452 V at fast_hot with RFOUT open. Q3's lowest VCE at
fast_cold falls to 0.21 V against the 0.3 V of the review_buffer_saturation
row. The bias branch takes 0.73 mA and Q3 11.4 mA at tt, against 0.56 and
12.4 mA before.

Review of the output stage repairs
----------------------------------

The change above was read and simulated before the core was redrawn, on the
trial netlists it names, by a reviewer who had no part in it. The review ran
29 simulations: the output bench at the five corners at single VTUNE points,
IREF at 80, 90 and 120 uA, decks of its own that take RFOUT round the VSWR 2
circle in 30 degree steps and open at both fast corners, a DC deck of the
bias with 30 mismatch seeds at each corner, the power bench at tt, the
fundamental at tt and start-up at slow_cold with two samples each. It did not
run the VCE scan at every VTUNE step, the circle with mismatch samples, the
remaining samples of the fundamental and start-up rows, or the new wiring of
the two cells, which was not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - OS1
     - medium
     - IREF 20 % off. At 80 uA, slow_hot, wide, VTUNE 0.2 V the output is
       -11.52 dBm (-9.77 dBm at 90 uA), and at 120 uA, fast_cold, VTUNE
       0.8 V Q3 peaks at 1.508 V into 100 ohm. The change costs 0.78 dB at
       slow_hot, where the doubled input capacitance of Q3 loads CN.
     - None in the buffer. A resistive shunt across the load would bound the
       collector swing but take about 2 dB at slow_hot, which would need a
       quarter more current and the power margin. The datasheet gives the
       IREF range measured on this design, and ``iref_range`` stays on the
       pending list.
     - Stretch rows ``review_iref_low_wide``, ``review_iref_low_fine``,
       ``review_iref_high_vce`` and ``review_iref_high_oxide`` in
       ``make margins``, and ``make iref-range`` at every corner.
     - -10.66 dBm at 90 uA (wide, slow_hot, VTUNE 0.2 V, missed), so IREF
       must be 100 uA (``signoff sim`` of the output bench on the extracted
       core with its wiring resistance, tree of commit d137002; note on the
       IREF range).
   * - OS2
     - low
     - RFOUT open at fast_cold: Q3 peaks at 1.567 to 1.691 V (wide, VTUNE
       0.6 to 1.0 V) and 1.836 V at 120 uA.
     - The datasheet requires RFOUT to be terminated while VDD is up. An
       open load lies outside the VSWR 2 row.
     - Stretch row ``review_open_vce`` at both fast corners.
     - 1.675 V at fast_cold, VTUNE 0.9 V, and 1.488 V at fast_hot (run of
       commit 678baaf).
   * - OS3
     - low
     - The replica ratio under mismatch spreads from 14.9 to 17.8 over 30
       seeds (sigma 4.8 to 5.7 %), because the kit draws one mismatch factor
       for each HBT instance whatever its size, so the one-emitter QB carries
       as much as each eight-emitter cell.
     - None. QB built from several instances would cost 0.9 mW for each
       doubling and still miss 10 % at three sigma. The spread is given as a
       sigma.
     - Stretch row ``review_bias_ratio_mismatch`` (eight samples at tt).
     - Sigma 5.9 % of the mean over eight samples at tt (run of commit
       678baaf).
   * - OS4
     - low
     - Q3 saturates at fast_cold: lowest VCE 0.210 V into 50 ohm (VTUNE
       1.0 V), 0.164 V round the VSWR 2 circle and 0.08 to 0.10 V open,
       against the 0.3 V of ``review_buffer_saturation``.
     - None found. With sixteen emitters the fast corners no longer
       compress by high injection, and the peak VCE into VSWR 2 and the
       lowest VCE move against each other with the load feed and RT (note
       on the buffer's saturation).
     - Stretch row ``review_buffer_saturation``.
     - 0.238 V at fast_cold, VTUNE 1.0 V, into 50 ohm (run of commit
       678baaf).
   * - OS5
     - low
     - The change gave slow_hot as the lowest buffer current, where
       slow_cold is lower (7.60 mA), and ``buffer_dc`` kept the 25 ohm feed.
     - Corrected. ``buffer_dc`` takes the feed from the ``load_feed``
       subcircuit of ``spice/stork.spice``.
     - Reading, and ``buffer_dc``.
     - Corrected.
   * - OS6
     - low
     - The VCE rows do not see the divider tap's pair (0.976 V at fast_cold,
       VTUNE 0.6 V, RFOUT open).
     - The output and output_load benches probe the tap's pair.
     - ``vce_peak``, ``vce_peak_fast_cold`` and ``vce_peak_vswr``.
     - Built.

Cases that were worked and did not fail: the output into 50 ohm at 100 uA
(-8.36 dBm at slow_hot, wide, VTUNE 0.2 V, up to +0.93 dBm at fast_cold);
the peak VCE into 50 ohm (at most 1.263 V at fast_cold, VTUNE 1.0 V, and
1.354 V at 120 uA); the VSWR 2 circle in twelve phases at 100 uA (at most
1.402 V at fast_cold, VTUNE 0.8 V, against 1.398 V from the four phases of
the bench, and 1.389 V in the fine range at VTUNE 1.0 V); the contact count
(80, read from the kit cell) and current (0.205 mA a contact at fast_hot,
0.219 mA at the worst of 30 seeds); the rppd current densities (at most
0.73 mA/um against 1.2 mA/um); the varactor oxide (1.620 V at 120 uA,
fast_cold); the bias ratio at the five corners (15.93 to 16.04); 26.14 mW at
tt; the fundamental at tt (worst of two samples -50.4 dBc); and start-up at
slow_cold (two samples, worst -7.07 dBm wide).

Review of stork_ctrl
--------------------

stork_ctrl and its flow were read and run by a reviewer that had no part in
them, on the logic of commit bd5344a: the RTL, the gate-level netlist of
Yosys and the flow's routed ``6_final.v`` in Icarus, the last two also with
cell delays from SDF at the slow and fast corners, its own benches of the
reset sequence (8192 assertion and release phases, 240 short pulses, an idle
clock through reset) and of DIV changes (every change at 64 phases for each
of five skews between the two bits, and pairs of changes 1 to 20 edges
apart), 17 mutations of the RTL against the project's benches, and OpenROAD's
reports on the routed database. It did not run the transistor netlist,
interconnect delays in SDF, reset-to-Q delays or the synchronisers' settling
time.

.. list-table::
   :header-rows: 1
   :widths: 4 6 18 22 18 22

   * - Case
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - L1
     - medium
     - The first code after reset was taken as it stood. A code change whose
       two bits reached the pins one DIV32 period apart just as RESET_N rose
       put the code between them into the counter for a whole count: DIV 1
       to 2 through 0 gave periods of 4, then eight of 2 DIV32 periods, then
       8. The reference model took the first code the same way, so only the
       pulse monitor saw it.
     - The reset synchroniser releases the counter on the fourth DIV32 edge
       or later, once two samples of DIV taken after reset agree, and the
       synchroniser itself is cleared in reset so that no register is left
       unknown. The first rise of DIVOUT moves from the fourth to the fifth
       DIV32 edge after RESET_N rises. The reference model states the
       release from the pins' samples.
     - ``ctrl_rtl``, the changes as RESET_N rises (every two-bit change,
       either bit first, at six phases after the release), on the RTL and
       the gate-level netlist; the design of commit bd5344a fails it.
     - ``failures = 0`` on both views.
   * - L2
     - low
     - While running, two bits that reach the pins more than about one
       DIV32 period apart can pass the code between them for one count: at
       a skew of 1.8 ns, 16 of 1536 changes did, and at 3.6 ns, 64.
     - None in the design. Agreement over a whole count would cost about 16
       DIV32 periods of latency. The datasheet requires the bits of DIV to
       change within 1 ns of each other.
     - The reviewer's sweep of skews; ``ctrl_rtl`` runs skews of one period.
     - Stated in the datasheet.
   * - L3
     - low
     - A first synchroniser stage on the falling edge of DIV32, or DIVOUT
       taken from a gate after the registers, passes every bench of
       ``ctrl_rtl``, because both benches are zero-delay.
     - Not built: a check of the gate-level netlist that DIVOUT comes from
       a flip-flop through buffers alone, that every flip-flop runs on the
       rising edge of DIV32 and that DIV and RESET_N reach their
       synchronisers alone.
     - Pending item ``ctrl_structure``.
     - Open.

Cases that were worked and did not fail: DIVOUT low within 1 ps of RESET_N
falling at every phase, including a DIV change in flight and the count's
wrap; a whole first period after every release for every code; RESET_N
pulses of 50 to 1050 ps; unknown registers at power-up on the RTL, the
gate-level netlist and ``6_final.v``; every change with both bits together,
and two changes 1 to 20 edges apart (11,520 cases); at most 20 DIV32 periods
from a change at the pins to the first period of the new ratio (21 where the
first stage resolves late); recovery and removal of the release timed (0.25
and 0.17 ns of slack); RESET_N reaching only the reset synchroniser and DIV
only its first stage; no slew, capacitance or fanout violation; and the
derate applied to setup and hold.

Review of commit 54b9457
------------------------

The design of commit 54b9457 was read and run again as a design review
would, one change a copy. These findings are not built yet. Each stands on
the pending list under the key that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 6 24 24 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R34
     - medium
     - In oscillation EN sits at 0.29 V (slow_cold) to 0.55 V (fast_hot),
       and the tail runs 10 to 24 % above 30 IREF (3.73 mA at both fast
       corners, VTUNE 1.0 V, IREF 100 uA).
     - A tail mirror that holds its ratio at the EN of oscillation, with
       the ratio set for the slow_hot output.
     - A binding row of the tail current in oscillation within 5 % at five
       corners, and tail_dc over that EN (``tail_in_oscillation``).
   * - R35
     - low
     - fast_cold, VTUNE 1.2 V: the varactors' peak gate voltage is 1.583 V
       at 100 uA and 1.647 V at 120 uA against the 1.65 V rating, and the
       datasheet gives no VTUNE maximum.
     - The tail of R34, and VTUNE's absolute range in the datasheet.
     - Oxide rows at VTUNE 0 and 1.2 V at both fast corners and the IREF
       extremes (``varactor_oxide_vtune_span``).
   * - R36
     - medium
     - 12 of 47 slips of the model bench's own code pass its tests, among
       them the row filter inverted and the drive and transistor steps
       swapped.
     - Tests that fail on each slip, kept as patches.
     - The patches in ``tests/mutations`` (``model_bench_tests``).
   * - R37
     - medium
     - The first stage's margin inside VTUNE 0.2 to 1.0 V is 3.4 dB at
       fast_hot (2.2 dB on the worst of 8 samples), and beyond that span it
       stops dividing at every corner but tt and fast_cold.
     - As R30, on the tank swing that R34 leaves.
     - The prescaler_margin row (``prescaler_margin``).
   * - R38
     - low
     - On a fresh clone the README's first command needs make and numpy,
       which only ``.ci/run`` installs, and the README cites a document that
       the repository does not hold.
     - A README whose two commands work in that order on a fresh machine,
       citing documents in the repository only.
     - A fresh clone with an empty HOME, the README's commands in order
       (``readme_new_user``).
   * - R39
     - low
     - fast_cold, VTUNE 0.8 V: round the VSWR 2 circle every 30 degrees Q3
       peaks at 1.454 V at 330 degrees, against 1.4325 V at the worst of the
       four phases that the rows run.
     - The VSWR 2 rows over the circle in steps that a finer step moves by
       less than a tenth of the margin.
     - The output_load rows at both fast corners (``vswr_circle``).

Review of commit 536fd5c
------------------------

The whole IP with its logic, signed off on a clean clone of commit 536fd5c,
was read and run again as a design review would. These findings are not
built yet. Each stands on the pending list under the key that it names.

.. list-table::
   :header-rows: 1
   :widths: 4 6 24 24 22

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R40
     - medium
     - fast_cold, wide, VTUNE 0.8 V: output_load's 1.5 ps step reads Q3's
       peak VCE into VSWR 2 at 1.4313 V, where 0.5 ps gives 1.4460 V.
     - The bench at a step where halving it moves the peak by less than a
       tenth of the margin, or two steps and the extrapolated figure.
     - vce_peak_vswr at fast_cold against a run at half the step, in a note
       (``output_load_step``).
   * - R41
     - low
     - tt, fine, VTUNE 1.0 V: the corrected 2.5 ps step reads fine_high 7 to
       13 MHz above a 1 ps run of the same window.
     - The correction calibrated against 1 ps at each corner, or the fine
       range read at 2 ps or later.
     - The tuning bench against 1 ps at tt and fast_cold, in a note
       (``fine_step_correction``).
   * - R42
     - low
     - The spur rows run with stork_ctrl idle and read offsets at multiples
       of the DIV32 rate only, while DIVOUT switches at the carrier over 64.
     - The DIVOUT pass reads the products at multiples of the DIVOUT rate.
     - A spur row at those offsets with stork_ctrl running
       (``divout_products``).
   * - R43
     - medium
     - 19 of 39 slips of the code added since commit 54b9457 pass the tests
       that cover it (the flow's slack and DRC readers, the Icarus totals,
       the model's passes, the DIVOUT and ctrl_gates readers).
     - Tests with known answers for each, and ngspice tests that fail with
       a clear message where ngspice is missing.
     - The slips as patches in ``tests/mutations`` (``logic_bench_tests``,
       ``ctrl_structure``).
   * - R44
     - low
     - The README and the datasheet quote figures of sixteen different runs.
     - The release documents from one run.
     - A fresh clone, the README's commands in order, every figure naming
       that run (``release_documents``).
   * - R45
     - low
     - tt, VTUNE 0.6 V: RESET_N falling while DIV32 runs can leave one
       DIVOUT pulse of 0.17 to 0.69 DIV32 periods within about 1 ns.
     - DIVOUT cleared before the next DIV32 edge, or the pulse stated in
       the datasheet's reset timing.
     - RESET_N at several phases of DIV32, in a note (``reset_pulse``).
   * - R46
     - medium
     - The wide range's tuning gain spans 10.5 (slow_hot) to 25.7
       (fast_cold) times over VTUNE 0.2 to 1.0 V.
     - Sub-pairs at staggered gate biases, with the quiet varactor bias.
     - A stretch row of the largest over the least tuning gain, at most 4
       at every corner (``tuning_gain_ratio``).

Review of the drawn core's wiring resistance
--------------------------------------------

The sign-off extracts the drawn core for capacitance alone, so no row saw the
series resistance of its wiring. Each RF path is now drawn for a fraction of
an ohm, the ``wiring`` bench measures it on the GDS (``make
layout-resistance``) and every row of ``signoff/stork.toml`` simulates the
extracted core with the measured resistance put in (notes on the wiring bench
and on the wiring's cost). The figures are the bench's at 85 C on the layout
of commit 536fd5c and on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 4 6 22 24 20 24

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Latest figure
   * - R47
     - high
     - tt, VTUNE 0.6 V: each varactor gate node reaches its coupling
       capacitor through one stack of four cuts a level, a 0.5 um Metal2
       strap and 0.29 um row bars, and the output falls to -32.6 dBm wide.
     - Fingers of 1 um (wide) and 0.5 um (fine) fed from one end in paired
       rows, gate bands stacked to a Metal4 and Metal5 plate with Via4
       strips in the bottom plate's margin outside the MIM, the control node
       on Metal2 bands.
     - Rows ``wiring_varactor`` and ``wiring_cuts``; the output bench with
       the wiring in, at five corners.
     - 26.92 to 0.600 ohm (wide) and 30.57 to 0.884 ohm (fine) from gate node
       to gate node through the channels.
   * - R48
     - high
     - tt and slow_hot: each TP and TN bridge holds two TopVia2 and a 3.2 um
       TopMetal1 strip in series with C1 and CT.
     - Bridges 7.78 um tall with four rows of TopVia2, TopMetal1 strips that
       fill a taller band, CT fed from below through a wide Metal5 tab and
       TopVia1 rows.
     - Rows ``wiring_bridge`` and ``wiring_ct_tab``.
     - Bridges 0.787 to 0.109 ohm, CT tabs 0.574 to 0.056 ohm.
   * - R49
     - medium
     - slow_hot, VTUNE 0.2 V: each base crosses from C2 to C1 through two
       TopVia1.
     - A TopVia1 column along the whole C2 to C1 overlap.
     - Row ``wiring_base``.
     - 1.227 to 0.093 ohm.
   * - R50
     - medium
     - slow_hot: EN reaches the axis through a 1.2 um Metal3 link, 1.16 ohm
       from each emitter bar to the axis.
     - Every metal from Metal3 to TopMetal2 over each emitter field and the
       rail, and a TopMetal2 strap as tall as the rail across the axis.
       The kit cell's own metal from each emitter to its bar (0.282 ohm) is
       held in the simulated core with the strap.
     - Row ``wiring_emitter``.
     - 1.156 to 0.303 ohm from each emitter bar to the axis.
   * - R51
     - low
     - tt, no mismatch: a VBUF strip under C1B, the range switch's VDD feed
       under one CT and TP's low bridge over the end of the CN strip raise
       the fundamental from -69.2 to -65.4 dBc. The first redraw of the
       bridges made it worse (-53.8 dBc), because TP's bridge spanned both C2
       top plates and TN's did not.
     - Mirrored stubs of VBUF, VDD, VSS, VTUNE and VWIDE, CN pulled back from
       the bridges, and TopMetal2 guards below and above both bridges, so
       that every mirror pair of couplings of TP and TN and of B1 and B2 is
       within 2 %.
     - The output bench's fundamental with no mismatch at tt, VTUNE 0.6 V,
       in the note on the wiring's cost.
     - -74.6 dBc wide, -75.3 dBc fine with the wiring resistance, -73.8 and
       -74.2 dBc without, no mismatch, tt, VTUNE 0.6 V.
