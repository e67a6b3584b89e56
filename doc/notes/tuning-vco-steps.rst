Coarser steps of the tuning and vco benches
===========================================

The tuning bench runs its eighteen transients at 2.5 ps and reads the wide
range from 2.5 to 3.5 ns and the fine range from 3.5 to 4.5 ns. ``measure.py
tuning`` takes every carrier back to its value at 1 ps from the step of its
wave file, as it did at 2 ps (note on the steps of the tuning and output
benches). The vco bench runs at 3 ps to 3 ns and reads from 2 ns. The
output_load bench reads from 5 to 6 ns at 1.5 ps. The output bench's step
and windows are in the note on the output bench's extrapolated rows.

.. list-table::
   :header-rows: 1

   * - Bench
     - Step before
     - Step now
     - Windows before
     - Windows now
   * - tuning
     - 2 ps
     - 2.5 ps
     - wide 4 to 5 ns, fine 5 to 6 ns
     - wide 2.5 to 3.5 ns, fine 3.5 to 4.5 ns
   * - vco
     - 2 ps
     - 3 ps
     - 3 to 4 ns
     - 2 to 3 ns
   * - output_load
     - 1.5 ps
     - 1.5 ps
     - 6 to 7 ns
     - 5 to 6 ns

A 1 ns window holds 401 rows at 2.5 ps and 334 rows at 3 ps, so a wave file
now needs at least 300 rows in place of 500.

Every figure in this note comes from the extracted core. The reference is the
clean-clone run of commit 7b7df8a, whose benches are those of commit d994fec
on which this change is made, at the sign-off's own corners, VTUNE points and
samples.
Each table gives the size of a figure's move against a tenth of its margin to
the limit of its binding row at that corner (the share).

Tuning bench
------------

The bench of commit 1645e10 was run with ``signoff sim signoff/stork.toml
tuning`` at the five corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Where
     - Reference
     - Now
     - Share
   * - fine_high_ghz
     - fine_high
     - tt
     - 24.28021 GHz
     - 24.28833 GHz
     - 0.52
   * - fine_low_ghz
     - fine_low
     - tt
     - 23.90142 GHz
     - 23.90952 GHz
     - 0.36
   * - gain_ratio
     - fine_gain
     - slow_cold
     - 0.17309
     - 0.17100
     - 0.27
   * - wide_range_pct
     - wide_range
     - fast_cold
     - 8.0887 %
     - 8.0669 %
     - 0.10
   * - wide_range_pct
     - wide_range
     - fast_hot (the lowest corner)
     - 7.1737 %
     - 7.1846 %
     - 0.09
   * - fine_range_mhz
     - fine_range
     - fast_hot
     - 322.85 MHz
     - 323.39 MHz
     - 0.07
   * - wide_low_ghz
     - wide_low
     - tt
     - 23.07502 GHz
     - 23.07876 GHz
     - 0.04
   * - wide_high_ghz
     - wide_high
     - tt
     - 25.19329 GHz
     - 25.19111 GHz
     - 0.02

Both fine edges at tt read 8.1 MHz higher. About 4.8 MHz of that is the
correction's residue at 2.5 ps and about 3.3 MHz the earlier window. The stretch
row ``margin_fine_high`` stays met (24.2883 against 24.275 GHz), and
``margin_fine_low`` moves by 8.1 MHz of its 73.6 MHz margin.

The step and the windows were chosen from hand runs of the bench's deck at
each corner, which saved both ranges from 1.9 to 6 ns, so that every window
could be cut from one waveform. Largest share of any binding figure over the
five corners:

.. list-table::
   :header-rows: 1

   * - Step
     - Wide from 4 ns, fine from 5 ns
     - Wide from 3 ns, fine from 4 ns
     - Wide from 2.5 ns, fine from 3.5 ns
     - Wide from 2 ns, fine from 3 ns
   * - 2 ps (tt only)
     - 0.00
     - 0.11
     - 0.21
     - 0.39
   * - 2.5 ps
     - 0.31
     - 0.42
     - 0.52
     - 0.70
   * - 3 ps (tt only)
     - fails, four periods
     - 0.80 (wide from 3.1 ns)
     - 0.95 (fine from 3.4 ns)
     - 1.03 (wide from 2.2 ns, fine from 3.1 ns)

The 3 ps runs were saved on a grid from 1.9 ns, so some of their windows open
up to 0.1 ns later. At 3 ps the fine edges at tt move by 0.80 of a tenth even
from 4 ns, so the bench stays at 2.5 ps.

The planted range fault was replayed on a copy of commit e18f57e with
``tests/faults/range_phase.patch`` applied and rebuilt, and the tuning bench at
tt then gave a wide range of 1.573 %, so ``wide_range_typical`` still fails
under it. This was a hand replay, not the sign-off's faults check.

vco bench
---------

The bench of commit e18f57e was run with ``signoff sim`` in both
configurations at the five corners. Carrier power at RFOUT:

.. list-table::
   :header-rows: 1

   * - Configuration, corner
     - Reference
     - Now
     - Share
   * - stork, tt
     - -2.310 dBm
     - -2.474 dBm
     - 0.21
   * - stork, slow_cold
     - -3.009 dBm
     - -3.016 dBm
     - 0.01
   * - stork, fast_hot
     - -2.101 dBm
     - -2.198 dBm
     - 0.12
   * - stork, slow_hot
     - -5.302 dBm
     - -5.291 dBm
     - 0.02
   * - stork, fast_cold
     - -0.200 dBm
     - -0.238 dBm
     - 0.04
   * - stork_core, tt
     - -3.467 dBm
     - -3.607 dBm
     - 0.21
   * - stork_core, slow_cold
     - -3.543 dBm
     - -3.646 dBm
     - 0.16
   * - stork_core, fast_hot
     - -3.689 dBm
     - -3.682 dBm
     - 0.01
   * - stork_core, slow_hot
     - -5.821 dBm
     - -6.026 dBm
     - 0.49
   * - stork_core, fast_cold
     - -1.858 dBm
     - -1.920 dBm
     - 0.08

The earlier window reads the power 0.12 to 0.19 dB higher and the coarser step
reads it 0.14 to 0.36 dB lower. Part of the step's offset comes from
``linearize``, which interpolates the carrier between time points 3 ps apart,
so the offset also depends on where the window's grid falls against the
simulator's own time points. No row reads the vco bench's frequency or
fundamental.

output_load bench
-----------------

The bench of commit f71d735 was run with ``signoff sim signoff/stork.toml
output_load`` at its three runs.

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Reference
     - Now
     - Share
   * - vce_peak_vswr_hot
     - fast_hot, VTUNE 0.9 V
     - 1.2658 V
     - 1.2553 V
     - 0.45
   * - vce_peak_vswr
     - fast_cold, VTUNE 0.8 V
     - 1.4324 V
     - 1.4313 V
     - 0.15

The reference's 1.2658 V at fast_hot is the first row of the 270 degree file,
which ``linearize`` extrapolates (section Output bench below). Without it the
reference reads 1.2557 V. The stretch rows read as before: ``review_open_vce``
misses with 1.6709 V (1.6729 V), ``review_open_vce_hot`` meets with 1.4878 V
(1.4883 V) and ``review_load_pulling`` misses with 76.38 MHz (76.04 MHz). From
4 ns the peak VCE at fast_cold moved by 0.73 of a tenth and the open peak at
fast_hot by 7 mV, so the window opens at 5 ns.

Kick at the tank
----------------

The 56 mV across the tank sets the swing at the start, but a smaller kick
does not let the windows open earlier. Hand runs of the output deck at tt,
VTUNE 0.6 V, wide range, from 0 to 8 ns, read the core swing over 1 ns
windows as follows:

.. list-table::
   :header-rows: 1

   * - Window from
     - 56 mV kick
     - 44 mV kick
   * - 1 ns
     - 0.3670 V
     - 0.3637 V
   * - 2 ns
     - 0.3562 V
     - 0.3570 V
   * - 3 ns
     - 0.3515 V
     - 0.3523 V
   * - 4 ns
     - 0.3491 V
     - 0.3496 V
   * - 6 ns
     - 0.3472 V
     - 0.3473 V
   * - 7 ns
     - 0.3468 V
     - 0.3469 V

From 2 ns the smaller kick reads the same swing within 0.3 %, slightly
higher. The slow part of the settling follows the bias nodes, which start from
the operating point without oscillation whatever the kick. EN's mean, for
example, falls from 0.421 V (56 mV) or 0.416 V (44 mV) in the half nanosecond
from 0.5 ns to 0.412 V at 6 ns with either kick. The same pair of runs at
fast_cold (VTUNE 0.9 V) and slow_cold (VTUNE 0.6 V) behaves alike.

Output bench
------------

The peak figures of the output bench read every row of their wave files, and
the first row of each file is not a simulated value. With a start time the
simulator keeps no time point before the window, and its first kept point lies
part of a step after it, so ``linearize`` extrapolates the first row from the
first two kept points. Where the window opens on a steep edge that row
overshoots. For Q3 at fast_cold, VTUNE 0.9 V, the kept points read 1.3292 V and
1.3029 V at 6.00125 and 6.00275 ns, the point before the window 1.3211 V at
5.99975 ns, and the first row 1.3510 V. The reference's peak VCE without the
first row and the last two rows of each file:

.. list-table::
   :header-rows: 1

   * - Run
     - Reference
     - Without the extrapolated rows
     - A tenth of its margin
   * - fast_cold, VTUNE 0.9 V
     - 1.3510 V
     - 1.3278 V
     - 14.9 mV
   * - fast_cold, VTUNE 1.0 V
     - 1.3470 V
     - 1.3218 V
     - 15.3 mV
   * - fast_cold, VTUNE 0.8 V
     - 1.3355 V
     - 1.3312 V
     - 16.5 mV
   * - fast_hot, VTUNE 1.0 V
     - 1.1590 V
     - 1.1494 V
     - 34.1 mV
   * - fast_hot, VTUNE 0.2 V
     - 1.1319 V
     - 1.1267 V
     - 36.8 mV
   * - tt, VTUNE 0.2 V
     - 1.1821 V
     - 1.1655 V
     - stretch rows only

Any change of a window or of the step moves these rows, and a window that
does not open on such an edge reads the peak VCE at fast_cold, VTUNE 0.9 and
1.0 V, about 24 mV lower, more than a tenth of its margin. This accounts for
the peak VCE's moves that kept the windows from 5 ns and the step of 2 ps out
before. The fine
pass alone at 2 ps from 4 ns, with the wide pass kept as it is, was also run
at all 51 runs: the peak VCE at fast_cold, VTUNE 1.0 V, moved from 1.3470 to
1.3168 V (1.97 of a tenth), because the reference's peak there is the first
row of its fine file, and the fine fundamental of sample 5 at tt, VTUNE 0.6 V,
moved from -65.83 to -79.09 dBc (2.61 of a tenth). The bench therefore keeps
its 1.5 ps step and its windows from 6 ns.

With the first row and the last two rows left out of every file, both in the
reference and in the new windows, the windows could open earlier. The 51 runs
of the reference's decks were run again to 7 ns, saving both ranges from
3 ns, and each window was cut from that waveform. Largest share of each
binding figure against the reference read the same way:

.. list-table::
   :header-rows: 1

   * - Row
     - From 5 ns
     - From 4.5 ns
     - From 4 ns
   * - fundamental_wide
     - 0.65 (tt, sample 5, VTUNE 0.2 V)
     - 1.49
     - 4.08
   * - fundamental_fine
     - 0.57 (tt, sample 5, VTUNE 0.6 V)
     - 1.17
     - 2.63
   * - varactor_oxide
     - 0.10
     - 0.18
     - 0.26
   * - vce_peak_fast_cold
     - 0.08
     - 0.14
     - 0.26
   * - output_wide
     - 0.08
     - 0.14
     - 0.22
   * - vce_peak
     - 0.05
     - 0.09
     - 0.14
   * - output_fine
     - 0.04
     - 0.07
     - 0.11
   * - buffer_contact_current
     - 0.01
     - 0.02
     - 0.02

The fundamentals of sample 5 lie 66 dBc below the carrier and move by several
dB from one window to the next. Leaving the extrapolated rows out moves the
reference's own peak VCE at fast_cold by 1.56 and 1.65 of a tenth (VTUNE 0.9
and 1.0 V), so it is a change of the measurement and is not part of this cut.

A looser Newton tolerance does not help either. At fast_cold, VTUNE 0.9 V,
from 1 to 2 ns, the deck took 5122 iterations for 1348 time points at the
default ``reltol`` of 1e-3, 5049 at 2e-3 and 4815 at 1e-2.

CPU time
--------

Each bench's deck at tt was run by hand before and after the change, both
decks side by side on this machine of 8 cores while other jobs ran, and timed
with ``/usr/bin/time`` (user plus system). The tuning pair was run twice. The
last column applies each ratio to the bench's CPU time in the clean-clone run
of commit 7b7df8a (note on the cost of the sign-off).

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (CPU-seconds)
     - After (CPU-seconds)
     - Ratio
     - CPU-minutes in the run of 7b7df8a, and after
   * - tuning, tt
     - 133.8 and 168.4
     - 98.5 and 107.7
     - 0.74 and 0.64
     - 12.2, about 8.4
   * - range fault, tuning at tt
     -
     -
     - as the tuning bench
     - 2.0, about 1.4
   * - vco of stork, tt
     - 12.6
     - 7.3
     - 0.58
     - 1.1, about 0.6
   * - vco of stork_core, tt
     - 35.1
     - 22.6
     - 0.64
     - 3.7, about 2.4
   * - output_load, tt
     - 66.0
     - 57.5
     - 0.87
     - 2.6, about 2.3
   * - output
     -
     -
     - 1
     - 19.9
   * - the five benches
     -
     -
     -
     - 41.5, about 35.0

The benches of this change therefore take about 15 % less CPU time. The
``signoff sim`` calls of the comparisons above took 509 CPU-seconds for the
tuning bench at five corners, 46 and 109 for the vco bench in the two
configurations and 164 for the output_load bench, and the replayed fault 105.

Each of the tuning bench's eighteen transients parses the deck again after
``alterparam``, 1.3 to 1.9 s each, which is about a third of the bench
at 2.5 ps. Stepping VTUNE with ``alter`` and no ``reset`` avoids the parse but
loses the kick from the second transient on (the tank inductor then starts
with 0.8 mA in place of 41 mA), and ngspice aborted in the fine range.
