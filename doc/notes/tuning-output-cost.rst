Steps of the tuning and output benches
======================================

The tuning bench runs its eighteen transients at a fixed 2 ps step. At that
step the trapezoidal rule turns a tank at frequency f into one at
atan(pi f h) / (pi h), so every carrier reads 25 to 35 MHz below its value at
1 ps. ``measure.py tuning`` takes the step h2 of each wave file from its own
time column and reads the core frequency f2 as the 1 ps step would give it::

    f1 = atan((h1 / h2) tan(pi f2 h2)) / (pi h1), with h1 = 1 ps

A wave file whose time step is not uniform within 1e-4, or which has no time
column, fails the bench, because the correction needs the step that the
simulator held. At 1 ps the correction leaves the carrier as it was.

The output bench keeps its 1.5 ps step. The four stretch rows that read the
output with IREF 20 % away from 100 uA (``review_iref_low_wide``,
``review_iref_low_fine``, ``review_iref_high_vce`` and
``review_iref_high_oxide``) are in ``margins/stork.toml`` and run in ``make
margins``, which writes their lines to ``build/margins/rows.txt``.

Every figure below comes from the extracted core. The reference is the
clean-clone ``.ci/run`` of commit edec097 at its own corners, points and
samples.

Tuning bench
------------

The bench of commit 897a6fb (2 ps, corrected) was run with ``signoff sim
signoff/stork.toml tuning`` at the five corners and compared with the
reference at 1 ps. Each figure is given at the corner where its move comes
nearest to a tenth of its margin to its binding row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Move
     - Where
     - A tenth of its margin
   * - wide_range_pct
     - wide_range
     - +0.014 %
     - slow_cold
     - 0.29 % (0.12 % at fast_hot, moved +0.001 %)
   * - wide_low_ghz
     - wide_low
     - +4.3 MHz
     - tt
     - 93 MHz
   * - wide_high_ghz
     - wide_high
     - +4.7 MHz
     - tt
     - 94 MHz
   * - fine_range_mhz
     - fine_range
     - +0.99 MHz
     - tt
     - 12.8 MHz (7.3 MHz at fast_hot, moved +0.30 MHz)
   * - gain_ratio
     - fine_gain
     - -0.0013
     - fast_hot
     - 0.0078
   * - fine_low_ghz
     - fine_low
     - +5.9 MHz
     - tt
     - 23 MHz
   * - fine_high_ghz
     - fine_high
     - +6.9 MHz
     - tt
     - 14.8 MHz

Every binding figure moves by at most half of a tenth of its margin. The
correction is the ideal one and over-corrects. Before it the 90 carriers read
25.5 to 35.2 MHz low, and after it they read from 1.7 MHz low to 8.6 MHz high
(fast_cold, wide, VTUNE 0.8 V). The fine carriers read 3.0 to 7.9 MHz high,
which the fine edges carry alike, so the fine range moves by less than 1 MHz.
What remains varies with VTUNE in the wide range (at tt from +0.3 MHz at
0.6 V to +7.7 MHz at 0.8 V), so a fitted factor would not remove it.

The stretch rows on the fine edges move with them. ``margin_fine_high``
misses by 1.7 MHz at 1 ps (24.2733 GHz against 24.275 GHz) and meets it by
5.2 MHz at 2 ps (24.2802 GHz), a move within the correction's own residue, so
this row no longer tells on which side of its target the fine range ends.
``margin_fine_low`` moves by +5.9 MHz of its 79.5 MHz margin.

The range fault (``tests/faults/range_phase.patch``) was applied to a copy of
commit 897a6fb and rebuilt, and the tuning bench at tt then gave a wide range
of 1.57 %, so ``wide_range_typical`` still fails under it. This was a hand
replay of the fault, not the sign-off's faults check.

Output bench at 2 ps
--------------------

The output deck of commit 897a6fb with its step set to 2 ps was run with
``signoff sim signoff/stork.toml output`` at the rows' own corners, VTUNE
points and tt samples (51 runs) and compared with the reference at 1.5 ps.
Each figure is given where its move comes nearest to a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Move
     - Where
     - A tenth of its margin
   * - wide_dbm
     - output_wide
     - -0.125 dB
     - slow_hot, 1.0 V
     - 0.199 dB
   * - fine_dbm
     - output_fine
     - -0.123 dB
     - slow_hot, 1.0 V
     - 0.486 dB
   * - vce_peak_v
     - vce_peak
     - -18.5 mV
     - fast_hot, 1.0 V
     - 33.2 mV
   * - vce_peak_v
     - vce_peak_fast_cold
     - -35.0 mV
     - fast_cold, 1.0 V
     - 14.9 mV
   * - oxide_peak_v
     - varactor_oxide
     - -1.7 mV
     - fast_cold, 0.2 V
     - 10.7 mV
   * - buffer_contact_ma
     - buffer_contact_current
     - +0.00014 mA
     - fast_cold, 0.6 V
     - 0.0119 mA
   * - wide_fund_dbc
     - fundamental_wide
     - -5.26 dB
     - slow_cold, 0.6 V
     - 4.64 dB
   * - wide_fund_dbc, samples
     - fundamental_wide
     - +0.21 dB
     - tt, sample 5, 0.2 V
     - 2.25 dB
   * - fine_fund_dbc
     - fundamental_fine
     - +0.20 dB
     - tt, sample 5, 0.2 V
     - 2.49 dB

The peak VCE at fast_cold reads 34 to 35 mV lower at VTUNE 0.9 and 1.0 V, and
the row's worst point moves from 1.351 V (0.9 V) to 1.330 V (0.8 V), more
than a tenth of its 149 mV margin. The nominal wide fundamental at slow_cold
(-61.4 dBc, 46 dB inside its row) also moves by more than a tenth. The bench
therefore stays at 1.5 ps.

Four stretch rows would also have moved by more than a tenth at 2 ps. Q3's
lowest VCE rose by 5.6 mV at fast_hot and 6.7 mV at fast_cold, against tenths
of 3.1 and 6.2 mV of the distances by which ``review_buffer_saturation``
misses. ``margin_output_wide`` moved by -0.125 dB at slow_hot against
0.049 dB, and ``margin_vce_peak`` and ``margin_vce_peak_all`` by -35.0 mV at
fast_cold against 8.9 and 9.3 mV.

IREF rows in make margins
-------------------------

The IREF rows add seven output runs of their own, which gate nothing. ``make
margins`` runs them as two calls of ``signoff sim margins/stork.toml output``,
at slow_hot with IREF at 80 uA and VTUNE 0.2, 0.6 and 1.0 V, and at fast_hot
and fast_cold with IREF at 120 uA and VTUNE 0.8 and 1.0 V. Both calls add
``--samples 0`` and hold the EN loop, the tank coupling and the line loss at
the bench's own values (``lloop=40p``, ``tank_k=0.3``, ``line_loss=1``),
because each tolerance row of ``margins/stork.toml`` and each sampled row
would otherwise add its own sweep. Without them the low-IREF call ran 42
runs. The two calls, run by hand with ``-j 3`` on the tree of commit
d28a1f4, gave all fourteen figures of the four rows exactly as the reference
did, for example -11.166 dBm at 80 uA (wide, slow_hot, VTUNE 0.2 V, missed)
and 1.4338 V at 120 uA (fast_cold, VTUNE 0.8 V).

Output bench from 5 ns
----------------------

The output deck of commit 371404f with both windows opened at 5 ns in place
of 6 ns (1.5 ps, still 1 ns long) was run at five corners on the extracted
core, and each run of the reference's set (the nine VTUNE points at the fast
corners, VTUNE 0.2, 0.6 and 1.0 V at the others, and the eight samples at tt)
was compared with the reference. Two binding figures move by more than a
tenth of their margin, so the window stays at 6 ns.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest move
     - Where
     - A tenth of its margin
   * - peak VCE
     - -24.1 mV (1.3510 to 1.3269 V)
     - fast_cold, VTUNE 0.9 V
     - 14.9 mV
   * - wide fundamental, no mismatch
     - -5.96 dB (-61.44 to -67.40 dBc)
     - slow_cold, VTUNE 0.6 V
     - 4.64 dB
   * - fine fundamental
     - -2.83 dB
     - tt, sample 5, VTUNE 1.0 V
     - 5.05 dB
   * - varactor oxide
     - +1.0 mV
     - fast_hot, VTUNE 1.0 V
     - 11.4 mV
   * - output power
     - +0.030 dB (wide), -0.012 dB (fine)
     - fast_cold, VTUNE 0.8 V; slow_cold, VTUNE 1.0 V
     - 1.12 and 0.69 dB

CPU time
--------

.. list-table::
   :header-rows: 1

   * - Bench
     - Before
     - After
     - Ratio
   * - tuning, tt alone
     - 219 s (1 ps)
     - 120 s (2 ps)
     - 0.55
   * - tuning, five corners
     - 1376 s (1 ps)
     - 753 s (2 ps)
     - 0.55
   * - output, CI runs
     - 1563 s (58 runs)
     - 1377 s (51 runs)
     - 0.88

The tt rows were timed with ``/usr/bin/time`` side by side on this machine,
the 1 ps bench on the tree of commit 86653d2, whose benches are those of
edec097, and the 2 ps bench on commit 897a6fb. The five corners at 1 ps and both output rows are the run times of
the reference's own runs (from each deck's writing to its log's end, on a
loaded machine), and the five corners at 2 ps are the CPU time of one
``signoff sim`` call. The output bench at 2 ps took 1002 CPU-seconds for the
51 runs, about 0.73 of the 51 runs at 1.5 ps.
