Design review
=============

The STORK architecture was reviewed against the specification before any
design work, and again before the core was drawn. The reviewers worked
concrete cases through it by hand, and the architecture was fixed for each
finding below. Unless a row says otherwise, every figure in the last column
comes from ``bash .ci/run`` on a clean clone of commit b33ed2b (``signoff run`` of both configurations), with the drawn core extracted, the supply fed through
0.5 nH, at the corners named. Rows R15 to R18 give figures from
``bash .ci/run`` on a clean clone of commit e311587 at the five corners, with
the tank loss in place. Rows called ``review_*`` are stretch rows of
``signoff/stork.toml``: they are printed on every ``signoff run`` and gate
nothing.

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
       mode. With so little common-mode capacitance the tank coupling is
       k = 0.05 instead of the 0.6 of the architecture (see the note on common-mode
       coupling).
     - ``tank_cm`` bench (rows ``review_cm_impedance``,
       ``review_cm_resonance``); output bench figures ``wide_cn_carrier_mv``
       and ``wide_cm_carrier_mv`` (row ``review_cn_carrier``).
     - Extracted core: lowest common-mode impedance 41.3 ohm per side over
       22.5 to 25.9 GHz, resonance 21.8 to 22.25 GHz. CN carrier 52.2 to
       80.9 mV at slow_cold, so the 65 mV budget is not met, while every
       output row is.
   * - R2
     - high
     - Output at slow_cold against the VCE of Q3 at fast_hot.
     - Q3 has eight emitters with rsil degeneration (13 ohm), the collector
       load is about 90 ohm through the L-match, and the bias resistor is
       rsil, whose temperature rise cancels its corner spread. This buffer
       was replaced for R15.
     - Output bench at all three corners and VTUNE 0.2, 0.6 and 1.0 V
       (rows ``output_wide``, ``output_fine``, ``vce_peak``; figures
       ``*_cn_carrier_mv``, ``*_bufc_swing_v``, ``vce_peak_v`` from the same
       runs); ``buffer_dc`` (row ``review_buffer_current``).
     - Extracted core: lowest output -8.0 dBm (wide, slow_cold, VTUNE
       0.2 V), highest VCE 1.432 V (fast_hot, VTUNE 1.0 V), Q3 at 3.4 to
       5.9 mA. Q3's emitter resistor is now split, with its DC part
       bypassed by cap_cmim (see the note on the slow, cold output).
   * - R3
     - medium
     - Fundamental rows at typical, worst of 8 samples. The loaded L-match
       rejects 12 GHz by only about 8 dB.
     - CN holds its fundamental at least 12 dB below its carrier through
       matching of C2, Q1 and Q2, with the load credited with about 8 dB.
     - ``output_ac`` bench (row ``review_output_rejection``); output bench
       figure ``wide_cn_fund_dbc`` of 8 samples (row
       ``review_cn_fundamental``).
     - Extracted core: rejection 6.5 to 8.8 dB, below the 8 dB credit at
       tt and slow_cold. CN fundamental at worst -28.8 dBc, output
       fundamental at worst -38.1 dBc, over 8 samples at three VTUNE points.
   * - R4
     - medium
     - slow_cold at 1.14 V. A short tail device loses 20 to 45 % to DIBL at
       a VDS of 0.18 V.
     - Tail devices at L = 0.5 um, and the reference drain held near the
       output's VDS by a shift device and an rppd (see the note on the tail
       mirror).
     - ``tail_dc`` bench, VDS 0.1 to 0.5 V, IREF 90 to 110 uA, at every
       corner (row ``review_tail_error``).
     - At most 1.57 % from 30 IREF (fast_hot).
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
     - Every start-up sample met on the extracted core, with every bias
       within 5 mV when the window opened. VPARK error at most 0.45 mV at
       20 ns, tail current settled in 14.3 ns.
   * - R6
     - medium
     - A sign-off run of about 241 transients at 60 s each outgrows CI.
     - Every bench but startup starts at the operating point with a
       differential initial condition and measures 1 ns at a 1 ps step.
     - ``signoff sim signoff/stork.toml tuning --corner tt``; the time of
       ``.ci/run``.
     - The extracted core is simulated with its identical fingers merged
       (see the note on extracted fingers), which cut one tuning point from
       78 s to 21 s. The whole ``.ci/run`` of commit b33ed2b took 1934 s on
       8 cores (spec 1108 s and faults 705 s of ``signoff/stork.toml``), and
       that of commit 490d15b 2347 s, both while other simulations shared the
       machine, so the 30-minute aim is not shown met.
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
     - AC estimate against describing function: 381.1 against 381.8 fF at
       tt, 418.4 against 418.9 fF at slow_cold, 343.5 against 344.9 fF at
       fast_hot. On this core the two differ by less than 1.5 fF, so the AC
       bench would have cost about 0.1 %, not 0.8 %.
   * - R8
     - low
     - fast_hot. The core pair saturates at its current peak.
     - Tank swing near 0.4 V through a 3 mA tail (see the note on core
       saturation).
     - Output bench at fast_hot, figures ``core_vce_min_v`` and
       ``core_vbc_max_v`` (rows ``review_core_vce``, ``review_core_vbc``).
     - Extracted core: lowest VCE 0.137 V and highest forward
       base-collector voltage 0.698 V at fast_hot, VTUNE 1.0 V, so the budget
       of 0.3 V and 0.5 V is not met after three recorded attempts (see the
       note on core saturation). Each attempt that came near it cost the
       output at slow_cold.
   * - R9
     - low
     - The mismatch rows have samples and no ``at``, so nothing set VTUNE.
     - Every deck holds ``.param vtune=0.6``.
     - Output bench with 8 samples and no ``at`` (rows ``fundamental_wide``,
       ``fundamental_fine``).
     - 8 samples at tt at each of VTUNE 0.2, 0.6 and 1.0 V, worst
       -38.1 dBc.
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
     - Decoupling at most 0.21 ohm over the band (fast_hot). Common-mode
       resonance 21.8 to 22.25 GHz, impedance per side at least 41.3 ohm
       (slow_cold), so the 60 ohm budget is not met (see the note on
       common-mode coupling). Lowest output -8.0 dBm (wide, slow_cold,
       VTUNE 0.2 V).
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
       ``loop_output_wide``, ``loop_output_fine``, at slow_cold).
     - At slow_cold with 80 pH of loop the lowest output is -8.9 dBm (wide,
       VTUNE 0.2 V) and -6.4 dBm (fine); the estimate of 40 pH gives -8.0
       and -5.0 dBm.
   * - R12
     - medium
     - tt, fine range. Drawing moves the tank by 15 to 45 fF per side, which
       can take the fine range off 24.125 GHz.
     - The tank lines inside the drawn core were shortened from 207 to 84 um
       and their inductance is estimated in ``stork.spice``. The fixed tank
       capacitors and VPARK were set again on the extracted core (see the
       notes on the tank wiring and on the extracted fine range).
     - Tuning bench on the extracted core (rows ``fine_low``,
       ``fine_high``, and the 150 MHz margin rows ``margin_fine_low``,
       ``margin_fine_high``).
     - Fine range 23.958 to 24.302 GHz at tt on the extracted core, 167 MHz
       below and 177 MHz above 24.125 GHz. Before the re-trim the extracted
       core spanned 23.18 to 23.45 GHz (see the note on the extracted fine
       range).
   * - R13
     - medium
     - Wide range, VTUNE 0.6 V. A model that leaves out the loads of
       ``stork.spice``, holds core_pair's common mode at VDD or counts the
       varactor pair's coupling capacitor twice misses the 1 % row.
     - The tank term holds the line, feed and line load of ``stork.spice``.
       Every block of stork_core is driven by one floating source across TP
       and TN inside the whole VCO, with the common mode free and every block
       behind its own probes, and each varactor pair's current is used as
       measured, its coupling capacitor included. Every extracted capacitor is
       counted directly or placed on its net in the fixture (see the frequency
       model's documentation).
     - The model bench: every term and the error at five VTUNE points per
       range, at every corner.
     - Worst error, wide and fine range: 0.66 and 0.72 % at tt, 0.97 and
       0.82 % at slow_cold (both at VTUNE 0.6 V), 0.56 and 0.38 % at fast_hot.
       Extracted capacitance: 30.6 fF counted directly, 485 fF placed in the
       fixture, 93 fF on floating metal left out. Measured separately, the
       blocks read up to 1.3 % high (see the note on the model's
       superposition).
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
     - All four caught by the faults checks of both configurations. Hand
       runs of the benches on patched copies showed what they move: the load
       fault takes function_typical from -3.8 to -26.1 dBm at tt, the range
       fault takes wide_range from 8.1 to 1.4 % at tt, the model fault takes
       model_fine from 0.72 to 3.15 % at tt, and the layout fault splits CN,
       which LVS of the drawn core reports.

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
   * - R15
     - high
     - slow_hot and fast_cold, which the three first corners paired away.
       On the extracted core the wide range gave -11.07 dBm at slow_hot,
       VTUNE 0.2 V, and Q3 reached 1.60 to 1.62 V at fast_cold; the buffer
       gain from CN ran from 2.6 to 5.7.
     - Five corners in the lock. The buffer runs near the peak of its
       transit frequency with 2.8 ohm of rppd in its emitter and its load fed
       through 25 ohm of rppd (section Output over the five corners below),
       reviewed before it was built (cases O1 to O5).
     - Every row at the five corners; output bench figures
       ``*_buffer_ma``, ``*_buffer_gain``, ``buffer_vce_min_v``; rows
       ``vce_peak_fast_cold``, ``varactor_oxide``,
       ``review_buffer_saturation``.
     - Over the five corners: lowest output -7.58 dBm (slow_hot, wide, VTUNE
       0.2 V), highest +0.36 dBm (fast_cold, wide, VTUNE 0.8 V), 7.9 dB; highest VCE 1.198 V at
       fast_hot and 1.277 V at fast_cold; Q3 at least 0.312 V; buffer 7.8 to
       19.8 mA; varactor oxide at most 1.560 V (fast_cold), above the 1.5 V
       budget and within the 1.65 V rating.
   * - R16
     - high
     - slow_cold, wide, VTUNE 0.2 V. 0.127 ohm in series with each feed took
       the output from -8.00 to -10.62 dBm, and k from 0.3 to 0.05 to
       -11.08 dBm, while the netlist held lossless lines and one k.
     - ``spice/stork.spice`` holds the series loss of the tank lines, feeds
       and centre-tap line from their widths, lengths and the skin depth of
       TopMetal2, scaled by ``line_loss``; the tank coupling is the global
       parameter ``tank_k``. The datasheet states the inductor that must be
       placed.
     - Every output row with the loss in place; stretch rows
       ``tank_k_output_wide``, ``tank_k_output_fine``,
       ``line_loss_output_wide``, ``line_loss_output_fine`` at slow_hot and
       slow_cold.
     - Lowest output with the loss -7.58 dBm (slow_hot). With k at 0.25 and
       0.35 at least -7.81 dBm (wide) and -5.13 dBm (fine); with twice the
       loss -10.80 dBm (wide, slow_hot, VTUNE 0.2 V), a missed stretch row,
       and -7.76 dBm (fine).
   * - R17
     - medium
     - fast_hot, wide. Q3 reached 1.445 V at VTUNE 0.9 V while the row,
       judged at 0.2, 0.6 and 1.0 V, read 1.432 V.
     - The locked row ``vce_peak`` runs at VTUNE 0.2 to 1.0 V in 0.1 V
       steps at fast_hot, and the project's row ``vce_peak_fast_cold`` does
       the same at fast_cold; ``margin_vce_peak`` holds 1.44 V at both.
     - Output bench at the nine points at both fast corners.
     - Highest VCE over the nine points 1.198 V at fast_hot (VTUNE 0.9 V)
       and 1.277 V at fast_cold (VTUNE 0.8 V).
   * - R18
     - medium
     - tt, fine range. With the tank line estimate 20 % higher the fine range
       moved to 23.705 to 24.046 GHz and fine_high failed by 79 MHz.
     - None in this design: the band trim gives each chip its code, and is
       not built yet (``signoff/pending``). VPARK was re-centred on the
       redrawn core so that both sides keep 150 MHz at the nominal estimate.
     - The trim search, once built; rows ``margin_fine_low`` and
       ``margin_fine_high`` now.
     - Fine range 23.952 to 24.317 GHz at tt, 173 and 192 MHz from
       24.125 GHz.

Cases from the second review
----------------------------

A second reading of the plan found four more cases. Each was checked with a
short run where one served.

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
     - All 17 binding rows that are built met on the extracted core;
       ``signoff/stork_core.toml`` ends in SIGNOFF PASS.
   * - S2
     - high
     - The 24 GHz common mode returned through an ideal supply. Through
       0.5 nH of supply wiring the first cut gave -12.8 dBm at tt and
       -16.7 dBm at slow_cold, VTUNE 0.2 V, while every row passed.
     - Decoupling inside ``stork`` and the 0.5 nH feed in every bench, as
       for R10.
     - Every bench through ``benches/fixture.spice``; row ``supply_1nh``.
     - Carrier at VTUNE 0.6 V -3.8 dBm at tt and -4.6 dBm at slow_cold
       through 0.5 nH, the same within 0.01 dB through 1 nH.
   * - S3
     - medium
     - A model fitted to the oscillator that it is checked against can
       hardly fail: with the reference VTUNE at the centre of the fine range
       a model with no fine varactor still lands within 0.75 %.
     - The model takes no parameter from the oscillating VCO. The rule is
       kept in its pending row.
     - The model bench.
     - Not run: the model is not built yet (``signoff/pending``).
   * - S4
     - medium
     - The fundamental rows ran at VTUNE 0.6 V only, where the carrier can
       be strongest.
     - Both fundamental rows run at VTUNE 0.2, 0.6 and 1.0 V with 8 mismatch
       samples each, and the worst value is judged.
     - Output bench, rows ``fundamental_wide``, ``fundamental_fine``,
       ``review_cn_fundamental``.
     - Worst of 24 samples -38.1 dBc (wide) and -40.4 dBc (fine), both at
       tt and VTUNE 1.0 V. At CN the worst is -28.8 dBc (VTUNE 0.2 V).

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
     - See the README's list of missed stretch rows.
   * - O2
     - medium
     - The loop-inductance rows ran at slow_cold only, while slow_hot is now
       the lowest corner (-8.58 dBm at 80 pH against -6.43 dBm at
       slow_cold).
     - The loop rows run at slow_hot and slow_cold.
     - Stretch rows ``loop_output_wide`` and ``loop_output_fine``.
     - See the README's list of stretch rows.
   * - O3
     - low
     - Q3 carries 7.7 mA at slow_hot and slow_cold, below the 8 mA that the
       note and the current row stated.
     - The stated range is 7.7 to 19 mA, and ``review_buffer_current``
       spans 7 to 22 mA. At 9.2 mA and slow_hot the transit frequency is
       218 GHz against its 222 GHz peak.
     - ``buffer_dc`` bench, row ``review_buffer_current``.
     - See the README's list of stretch rows.
   * - O4
     - low
     - ``review_cn_carrier`` (65 mV at slow_cold) reads 31.6 mV. The budget
       assumed a buffer gain of 2.6, and the gain is now about 7.
     - None. The row is kept as the plan's budget and printed as missed, and
       the output margin row at -8.5 dBm carries its purpose.
     - Rows ``review_cn_carrier``, ``margin_output_wide``.
     - See the README's list of missed stretch rows.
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
     - See the README's list of missed stretch rows.

Cases that were worked and did not fail: the mirror's headroom at slow_cold
and slow_hot (VBUF 0.979 and 0.936 V, 0.16 and 0.20 V across RT, Q3 at least
0.467 V under swing); the output over the five corners at VTUNE 0.2 and 1.0 V
(-8.16 to -0.78 dBm); start-up at slow_cold in both ranges at VTUNE 0.2 and
1.0 V (started by 8 to 10 ns, settled output at worst -6.3 dBm); the
fundamental at tt (worst -32.8 dBc); 19.6 mW at tt; Q3 at most 21.6 mA even at
1.32 V against 28 mA for eight emitters; current density in every rppd at
most 0.80 mA/um against 1.2 mA/um; the buffer current from 1.14 to 1.26 V
(32 mA/V at tt); the 1 nH supply feed (-8.15 dBm at slow_hot); the tank
coupling at 0.25 and 0.35 (-8.67 and -7.80 dBm at slow_hot); and Q3's
self-heating, about 18 K at fast_cold, which the kit model includes.
