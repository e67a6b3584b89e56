Design review
=============

The STORK architecture was reviewed against the specification before any
design work. The reviewers worked concrete cases through it by hand, and the
architecture was fixed for each finding below. Every figure in the last column comes
from the named run on the schematic netlists with estimated wire loads, at the
corners named. Rows called ``review_*`` are stretch rows of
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
     - ``signoff run signoff/stork.toml``: 64.8 to 75.2 ohm per side at
       24.1 GHz, resonance 22.7 to 23.4 GHz. CN carrier 43.7 to 63.5 mV at
       slow_cold, so the 65 mV budget is not met, while every output row is.
   * - R2
     - high
     - Output at slow_cold against the VCE of Q3 at fast_hot.
     - Q3 has eight emitters with rsil degeneration (13 ohm), the collector
       load is about 90 ohm through the L-match, and the bias resistor is
       rsil, whose temperature rise cancels its corner spread.
     - Output bench at all three corners and VTUNE 0.2, 0.6 and 1.0 V
       (rows ``output_wide``, ``output_fine``, ``vce_peak``; figures
       ``*_cn_carrier_mv``, ``*_bufc_swing_v``, ``vce_peak_v`` from the same
       runs); ``buffer_dc`` (row ``review_buffer_current``).
     - ``signoff run signoff/stork.toml``: lowest output -9.5 dBm (wide,
       slow_cold, VTUNE 0.2 V), highest VCE 1.461 V (fast_hot, VTUNE 1.0 V),
       Q3 at 3.8 to 6.9 mA.
   * - R3
     - medium
     - Fundamental rows at typical, worst of 8 samples. The loaded L-match
       rejects 12 GHz by only about 8 dB.
     - CN holds its fundamental at least 12 dB below its carrier through
       matching of C2, Q1 and Q2, with the load credited with about 8 dB.
     - ``output_ac`` bench (row ``review_output_rejection``); output bench
       figure ``wide_cn_fund_dbc`` of 8 samples (row
       ``review_cn_fundamental``).
     - ``signoff run signoff/stork.toml``: rejection 5.7 to 7.7 dB, below
       the 8 dB credit since the load was lowered to 90 ohm. CN fundamental
       at worst -34.4 dBc, output fundamental at worst -42.3 dBc.
   * - R4
     - medium
     - slow_cold at 1.14 V. A short tail device loses 20 to 45 % to DIBL at
       a VDS of 0.18 V.
     - Tail devices at L = 0.5 um, and the reference drain held near the
       output's VDS by a shift device and an rppd (see the note on the tail
       mirror).
     - ``tail_dc`` bench, VDS 0.1 to 0.5 V, IREF 90 to 110 uA, at every
       corner (row ``review_tail_error``).
     - ``signoff run signoff/stork.toml``: at most 1.6 % from 30 IREF
       (fast_hot).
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
     - ``signoff run signoff/stork.toml``: bias errors at most 3.2 mV, VPARK
       error 0.35 mV at 20 ns, tail current settled in 14.3 ns.
   * - R6
     - medium
     - A sign-off run of about 241 transients at 60 s each outgrows CI.
     - Every bench but startup starts at the operating point with a
       differential initial condition and measures 1 ns at a 1 ps step.
     - ``signoff sim signoff/stork.toml tuning --corner tt``; the time of
       ``.ci/run``.
     - The tuning bench takes 92 s at tt. The whole ``signoff run`` took
       3 min 56 s on 8 cores (24 CPU minutes).
   * - R7
     - medium
     - Either range, typical. An AC bench reads the fixed capacitance about
       18 fF per side high, so the model reads about 0.8 % low.
     - The model takes the fixed capacitance from the oscillating core at one
       reference VTUNE per range.
     - The model bench, which prints both estimates.
     - Not run: the model is not built yet (``signoff/pending``).
   * - R8
     - low
     - fast_hot. The core pair saturates at its current peak.
     - Tank swing near 0.4 V through a 3 mA tail (see the note on core
       saturation).
     - Output bench at fast_hot, figures ``core_vce_min_v`` and
       ``core_vbc_max_v`` (rows ``review_core_vce``, ``review_core_vbc``).
     - ``signoff run signoff/stork.toml``: lowest VCE 0.20 V and highest
       forward base-collector voltage 0.64 V at VTUNE 1.0 V, so the budget of
       0.3 V and 0.5 V is not met. The base drive was raised to hold the
       output at slow_cold, which this trades against.
   * - R9
     - low
     - The mismatch rows have samples and no ``at``, so nothing set VTUNE.
     - Every deck holds ``.param vtune=0.6``.
     - Output bench with 8 samples and no ``at`` (rows ``fundamental_wide``,
       ``fundamental_fine``).
     - ``signoff run signoff/stork.toml``: 8 samples at each corner at
       VTUNE 0.6 V, worst -42.3 dBc.
