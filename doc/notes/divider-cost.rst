Cost of the divider bench
=========================

The divider bench runs ten times in the sign-off, at the five corners and
VTUNE 0.2 and 1.0 V, and each run holds three transients of the whole circuit
with the whole prescaler. The wide and the fine range run at a fixed 1 ps step
and are read from 8 ns, and the DIVOUT pass runs stork_ctrl as transistors at
a fixed 10 ps step and is read from its first DIVOUT rise.

.. list-table::
   :header-rows: 1

   * - Pass
     - Before
     - Now
   * - wide and fine range
     - 1 ps to 15.5 ns
     - 1 ps to 15.4 ns
   * - DIVOUT
     - 8 ps, trtol 20, to 22.5 ns
     - 10 ps, trtol 100, to 22.5 ns

Each range window must hold four DIV32 periods, that is five rising edges,
at the lowest carrier. At slow_hot, VTUNE 0.2 V, in the wide range the fifth
edge after 8 ns comes at 15.12 ns, so the window ends at 15.4 ns with 0.28 ns
to spare. At 15.3 ns every binding figure still held within 0.54 of a tenth of
its margin, but the tank's common-mode product at fast_hot, VTUNE 0.2 V, moved
by 1.19 tenths of the margin of its stretch row.

In the DIVOUT pass trtol 100 leaves the step at exactly 10 ps: hand runs of
the pass cut one step of 1650 between 6 and 22.5 ns at each corner and VTUNE.
The trapezoidal rule then runs the carrier 3.3 to 4.6 % slow against twice
the DIV32 frequency of the 1 ps passes, against 2.2 to 2.9 % at 8 ps, and
``divout_ghz`` reads as low. No row reads it, and the datasheet takes DIVOUT's
frequency from DIV32. The count of carrier periods does not depend on the
step. At slow_hot, VTUNE 0.2 V, the fifth DIVOUT rise comes at 21.21 ns. The
pass still ends at 22.5 ns because slow_cold, VTUNE 1.0 V, holds five DIVOUT
periods only up to 22.41 ns, and with four its ratio reads 64.0024 at a 22 ns
end, 1.02 tenths of its margin from the value before.

Figures before and after
------------------------
The figures before come from the sign-off run of ``.ci/run`` on a clean clone
of commit edec097, and those after from ``signoff sim signoff/stork.toml
divider`` with the deck of commit 685b840, at the five corners, VTUNE 0.2 and
1.0 V and the nominal sample. Both read the extracted core. A run of the deck
of edec097 made the same way beside it gave every figure of the sign-off run
exactly.

.. list-table:: Ratios, before / after
   :header-rows: 1

   * - Corner, VTUNE
     - Wide
     - Fine
     - DIVOUT
   * - tt, 0.2 V
     - 31.99965 / 31.99965
     - 31.99975 / 31.99975
     - 63.99967 / 63.99897
   * - tt, 1.0 V
     - 31.99998 / 31.99998
     - 31.99980 / 31.99976
     - 64.00131 / 63.99934
   * - slow_cold, 0.2 V
     - 31.99917 / 31.99917
     - 31.99939 / 31.99939
     - 63.99772 / 63.99592
   * - slow_cold, 1.0 V
     - 31.99942 / 31.99942
     - 31.99938 / 31.99938
     - 63.99751 / 64.00056
   * - fast_hot, 0.2 V
     - 31.99978 / 31.99978
     - 31.99965 / 31.99965
     - 63.99873 / 63.99882
   * - fast_hot, 1.0 V
     - 31.99985 / 31.99985
     - 31.99970 / 31.99966
     - 63.99819 / 63.99664
   * - slow_hot, 0.2 V
     - 31.99971 / 31.99971
     - 31.99975 / 31.99975
     - 63.99692 / 63.99845
   * - slow_hot, 1.0 V
     - 31.99987 / 31.99986
     - 31.99981 / 31.99980
     - 64.00074 / 63.99917
   * - fast_cold, 0.2 V
     - 31.99973 / 31.99974
     - 31.99977 / 31.99977
     - 64.00022 / 63.99976
   * - fast_cold, 1.0 V
     - 31.99985 / 31.99986
     - 31.99977 / 31.99977
     - 64.00226 / 64.00169

.. list-table:: Duty cycles and the largest product at RFOUT, before / after
   :header-rows: 1

   * - Corner, VTUNE
     - Shortest high share (%)
     - Longest high share (%)
     - Largest product (dBc)
   * - tt, 0.2 V
     - 49.69 / 49.70
     - 50.07 / 50.02
     - -84.3 / -84.3
   * - tt, 1.0 V
     - 50.05 / 50.00
     - 50.23 / 50.23
     - -95.0 / -95.3
   * - slow_cold, 0.2 V
     - 50.27 / 50.33
     - 50.40 / 50.34
     - -109.5 / -110.0
   * - slow_cold, 1.0 V
     - 49.96 / 49.89
     - 50.06 / 50.12
     - -109.6 / -109.4
   * - fast_hot, 0.2 V
     - 49.80 / 49.75
     - 49.97 / 49.92
     - -87.1 / -86.7
   * - fast_hot, 1.0 V
     - 49.89 / 49.94
     - 50.01 / 50.04
     - -96.1 / -97.5
   * - slow_hot, 0.2 V
     - 49.77 / 49.80
     - 49.87 / 49.83
     - -94.3 / -94.4
   * - slow_hot, 1.0 V
     - 50.09 / 50.02
     - 50.22 / 50.25
     - -105.5 / -104.3
   * - fast_cold, 0.2 V
     - 49.83 / 49.79
     - 49.93 / 49.97
     - -92.0 / -91.4
   * - fast_cold, 1.0 V
     - 49.87 / 49.82
     - 49.90 / 49.94
     - -102.1 / -102.2

.. list-table:: Largest moves of the binding figures
   :header-rows: 1

   * - Figure
     - Corner, VTUNE
     - Before
     - After
     - Move
     - A tenth of its margin
   * - ``wide_ratio``
     - fast_cold, 0.2 V
     - 31.99973
     - 31.99974
     - 0.00001
     - 0.0020
   * - ``fine_ratio``
     - fast_hot, 1.0 V
     - 31.99970
     - 31.99966
     - 0.00004
     - 0.0020
   * - ``divout_ratio``
     - slow_cold, 1.0 V
     - 63.99751
     - 64.00056
     - 0.00305
     - 0.0048
   * - ``duty_low_pct``
     - slow_hot, 1.0 V
     - 50.09 %
     - 50.02 %
     - 0.06 %
     - 1.0 %
   * - ``duty_high_pct``
     - slow_cold, 1.0 V
     - 50.06 %
     - 50.12 %
     - 0.06 %
     - 0.99 %
   * - ``spur_dbc``
     - fast_hot, 1.0 V
     - -96.1 dBc
     - -97.5 dBc
     - 1.4 dB
     - 6.6 dB

The stretch rows' figures moved by at most 0.81 of a tenth of their margins
(``tank_cm_product_db`` at slow_hot, VTUNE 1.0 V, -108.4 to -103.3 dB against
the row's -45 dB). DIVOUT's duty cycle moved by at most 0.07 %, and its rise
and fall times read 0.3 to 1.6 ps slower.

CPU time
--------
Whole-bench runs on one machine of 8 cores, which other runs shared, differ by
more than the change: the ten runs took 3033 CPU-seconds before and 2633 after
(user plus system of ``signoff sim`` with three jobs, post-processing
included), and a run of a deck that differed only in ending the range
windows at 15.3 ns took 3011. The DIVOUT pass was therefore timed alone, in
decks cut from the runs of edec097 to that pass, with ``/usr/bin/time`` on
ngspice, with the runs before and after of each corner
and VTUNE next to each other in one queue of two or three jobs:

.. list-table:: DIVOUT pass alone, CPU-seconds
   :header-rows: 1

   * - Corner, VTUNE
     - 8 ps, trtol 20
     - 10 ps, trtol 100
   * - tt, 0.2 V
     - 138.4
     - 114.2
   * - tt, 1.0 V
     - 136.8
     - 108.9
   * - slow_cold, 0.2 V
     - 171.3
     - 141.4
   * - slow_cold, 1.0 V
     - 182.8
     - 148.4
   * - fast_hot, 0.2 V
     - 155.6
     - 136.5
   * - fast_hot, 1.0 V
     - 197.3
     - 173.1
   * - slow_hot, 0.2 V
     - 138.3
     - 116.4
   * - slow_hot, 1.0 V
     - 143.7
     - 130.4
   * - fast_cold, 0.2 V
     - 153.7
     - 130.2
   * - fast_cold, 1.0 V
     - 188.5
     - 176.9
   * - all ten
     - 1606
     - 1376

The pass now takes 0.86 of its CPU time, with 1650 steps from 6 ns against
2063 to 2079, of which 29 to 349 were cut. Each range pass runs at
exactly 1 ps, so the shorter window leaves it 15400 steps against 15500. With
the range passes at about half of each run (by the wave files' times in the
run before), the bench takes about 0.93 of its CPU time before, about
4 CPU-minutes less in each sign-off run.

Steps that were not kept
------------------------
These were run with ``signoff sim`` at the five corners and VTUNE 0.2 and
1.0 V on a working tree of commit edec097, never committed, that ran the range
passes at 2 ps, read from 8 to 15.5 ns, and the DIVOUT pass at 10 ps with
trtol 20, on the extracted core.

The range passes at 2 ps held the ratios within 0.06 and the duty cycles
within 0.17 of a tenth of their margins. DIV32's frequency read 0.11 to 0.14 %
below the 1 ps figures, and 0.01 to 0.03 % above them once the tank frequency
f was corrected to what a 1 ps step reads, f1 = atan((h1/h2) tan(pi f h2)) /
(pi h1). The products near the carrier, though, read up to 35 dB higher:

.. list-table::
   :header-rows: 1

   * - Corner, VTUNE
     - ``spur_dbc`` at 1 ps
     - At 2 ps
     - A tenth of its margin
   * - fast_hot, 1.0 V
     - -96.1 dBc
     - -61.6 dBc
     - 6.6 dB
   * - fast_cold, 1.0 V
     - -102.1 dBc
     - -77.1 dBc
     - 7.2 dB
   * - slow_cold, 0.2 V
     - -109.5 dBc
     - -93.2 dBc
     - 8.0 dB
   * - tt, 0.2 V
     - -84.3 dBc
     - -94.1 dBc
     - 5.4 dB

At fast_hot, VTUNE 1.0 V, the product is one line, at the carrier plus the
DIV32 frequency, and it rises as much at the tank's common mode (-63.7 against
-97.9 dB), while DIV32's own content at that frequency does not change. The
simulated circuit, not the measurement, moves with the step. In a hand run at
tt, VTUNE 0.2 V, every step of the wide range pass at 2 ps was exactly 2 ps,
and the pass took 39 CPU-seconds against 69 at 1 ps.

At 10 ps with trtol 20 the truncation error control cut 458 of 1679 steps
(slow_hot, VTUNE 1.0 V), and the carrier periods counted in single DIVOUT
periods scattered by up to 0.04 around 64 (fast_cold, VTUNE 1.0 V), against
0.005 at 8 ps and 0.03 at 10 ps with no step cut. The DIVOUT ratio then moved
by up to 1.56 tenths of its margin (slow_hot, VTUNE 1.0 V, 64.0007 to
63.9930).
