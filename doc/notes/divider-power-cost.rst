Cost of the divider, power and tap benches, second cut
======================================================

The power bench runs the whole prescaler and stork_ctrl as transistors, as
the divider bench's DIVOUT pass does, and now runs the same way: at 10 ps with
trtol 100, so that no step is cut. Its average still covers the first whole
DIVOUT period after 6 ns, which at 10 ps runs from 8.24 to 11.06 ns, and the
run ends at 11.4 ns. The divider bench keeps its two range passes as they
were and ends its DIVOUT pass at 21.8 ns in place of 22.5 ns.

.. list-table::
   :header-rows: 1

   * - Bench, pass
     - Before
     - Now
   * - power
     - 2 ps to 11.2 ns
     - 10 ps, trtol 100, to 11.4 ns
   * - divider, wide and fine range
     - 1 ps to 15.4 ns, read from 8 ns
     - unchanged
   * - divider, DIVOUT
     - 10 ps, trtol 100, to 22.5 ns
     - 10 ps, trtol 100, to 21.8 ns

DIVOUT's first rise does not depend on the reset: it follows the fifth DIV32
edge, at 7.4 to 9.4 ns in the ten runs of the divider bench and at 7.98 ns in
the power bench, and releasing RESET_N at 0.1 ns in place of 1 ns left the
power bench's window where it was (7.98406 against 7.98407 ns). The pass must
therefore run past the fifth rise, the end of four DIVOUT periods, which
comes at 21.21 ns at slow_hot, VTUNE 0.2 V.
At 21.8 ns it keeps the fifth DIVOUT period of fast_cold, VTUNE 0.2 V, whose
sixth rise comes at 21.72 ns. Without it that ratio reads 63.99503 against
63.99976, 0.95 of a tenth of its margin. Two runs lose their fifth period:
fast_hot, VTUNE 0.2 V (sixth rise at 22.24 ns) and slow_cold, VTUNE 1.0 V
(22.41 ns), and the second moves by 0.38 of a tenth.

Figures before and after
------------------------
The figures before come from the sign-off run of ``bash .ci/run`` on a clean
clone of commit 7b7df8a, whose divider and power benches are those of the
commit before this change. The figures after come from ``signoff sim
signoff/stork.toml divider --corner CORNER --at vtune=0.2,1.0`` at each of
the five corners and ``signoff sim signoff/stork.toml power --corner tt``,
with the decks of this change. Every run reads the extracted core. The two
range passes gave every figure of the reference run exactly at all ten runs:
the wide and fine ratios, both duty cycles, the products at RFOUT and both
stretch rows of the products at the tank. Only the DIVOUT ratio and the two
power figures moved.

.. list-table:: DIVOUT pass, before / after
   :header-rows: 1

   * - Corner, VTUNE
     - ``divout_ratio``
     - DIVOUT periods read
   * - tt, 0.2 V
     - 63.99897 / 63.99905
     - 4 / 4
   * - tt, 1.0 V
     - 63.99934 / 63.99940
     - 5 / 5
   * - slow_cold, 0.2 V
     - 63.99592 / 63.99617
     - 4 / 4
   * - slow_cold, 1.0 V
     - 64.00056 / 64.00243
     - 5 / 4
   * - fast_hot, 0.2 V
     - 63.99882 / 63.99835
     - 5 / 4
   * - fast_hot, 1.0 V
     - 63.99664 / 63.99654
     - 5 / 5
   * - slow_hot, 0.2 V
     - 63.99845 / 63.99842
     - 4 / 4
   * - slow_hot, 1.0 V
     - 63.99917 / 63.99949
     - 4 / 4
   * - fast_cold, 0.2 V
     - 63.99976 / 63.99949
     - 5 / 5
   * - fast_cold, 1.0 V
     - 64.00169 / 64.00136
     - 5 / 5

The runs that keep their periods move too, because the measurement times
every rising edge at the mean of the saved waveform, and the shorter pass
changes that mean. For the same reason DIVOUT's duty cycle moved by at most
0.09 % (slow_hot, VTUNE 0.2 V, 49.81 to 49.90 %). Its rise and fall times
read exactly as before.

.. list-table:: Power bench at tt, VTUNE 0.6 V, before / after
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - ``total_mw``
     - 26.5582 mW
     - 26.5380 mW
   * - ``supply_mw``
     - 19.4423 mW
     - 19.4244 mW
   * - ``prescaler_ma``
     - 5.89071 mA
     - 5.88885 mA
   * - ``window_ns``
     - 2.727 ns
     - 2.822 ns

.. list-table:: Largest moves of the binding figures
   :header-rows: 1

   * - Figure
     - Corner, VTUNE
     - Before
     - After
     - Move
     - A tenth of its margin
     - Share of a tenth
   * - ``divout_ratio``
     - slow_cold, 1.0 V
     - 64.00056
     - 64.00243
     - 0.00187
     - 0.00494
     - 0.38
   * - ``prescaler_ma``
     - tt, 0.6 V
     - 5.89071 mA
     - 5.88885 mA
     - 0.00186 mA
     - 0.0109 mA
     - 0.17
   * - ``total_mw``
     - tt, 0.6 V
     - 26.5582 mW
     - 26.5380 mW
     - 0.0202 mW
     - 0.344 mW
     - 0.06

``wide_ratio``, ``fine_ratio``, ``duty_low_pct``, ``duty_high_pct`` and
``spur_dbc`` did not move. The planted fault skipped_stage, run with
``signoff sim`` at tt, VTUNE 0.2 V, on a copy of this change with its patch
applied, still fails row prescaler_wide_typical, whose ratio reads 15.99979.

CPU time
--------
The decks before and after were run by hand with ``/usr/bin/time`` on
ngspice, each pair next to each other on this machine of 8 cores beside other
jobs: the power deck one after the other, the DIVOUT pass (cut from the
divider deck of the reference run) side by side.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points before / after
     - CPU-seconds before / after
     - Ratio
   * - power, tt
     - 5614 / 1154
     - 229.4 / 69.7
     - 0.30
   * - DIVOUT pass, tt, VTUNE 0.2 V
     - 2264 / 2194
     - 133.6 / 131.7
     - 0.99
   * - DIVOUT pass, slow_cold, VTUNE 1.0 V
     - 2264 / 2194
     - 167.8 / 163.1
     - 0.97

The power bench now takes 0.30 of its CPU time, about 2.5 CPU-minutes less in
each sign-off run. The DIVOUT pass takes 3 % fewer steps. It is about 0.46 of
a divider run (133 of the 287 CPU-seconds of each run at tt in ``signoff
sim``), and the range passes take the same steps as before, so the divider
bench takes about 0.986 of its CPU time, some 0.6 CPU-minutes less in a
sign-off run, far short of the third that it was to lose. The ten runs
after took 3116 CPU-seconds (user plus system of ``signoff sim`` with two
jobs, post-processing included). The whole bench was not run before and
after side by side, because runs beside other jobs scatter by more than
the change.

Divider tap bench
-----------------
The tap bench's four transients, 3 ns each with the last nanosecond read,
now run at 1 ps in place of 0.5 ps. Its binding rows, tap_capacitance and
tap_conductance, come from the AC analysis and read exactly as before at the
five corners (``signoff sim signoff/stork.toml divider_tap`` against the
reference run). The transients feed the stretch row review_tap_clock, which
stays missed, and figures that no row reads:

.. list-table:: Clock per side into the first stage, 0.5 ps / 1 ps
   :header-rows: 1

   * - Corner
     - ``clk_peak_mv``
   * - tt
     - 92.00 / 91.83 mV
   * - slow_cold
     - 67.97 / 67.75 mV
   * - fast_hot
     - 113.30 / 113.15 mV
   * - slow_hot
     - 72.97 / 72.78 mV
   * - fast_cold
     - 113.66 / 113.48 mV

The same hand runs at tt and slow_cold moved the clock at 10.5, 13.5 GHz and
0.5 V of drive by at most 0.32 mV, the tap's VCE by at most 0.51 mV and its
base-collector voltage by at most 0.48 mV. Each run took 18.0 and 18.1
CPU-seconds against 36.7 and 37.1 at 0.5 ps (the two steps side by side), so
the bench takes about half its CPU time, about 1.1 CPU-minutes less in a
sign-off run.

Steps that were not kept
------------------------
Every change below was run by hand on the decks of the reference run named
above, on the extracted core, and read with the bench's own measurement.
Unless a run says otherwise, the windows were cut from waveforms saved from
4 ns, which reproduced every figure of the reference run exactly when read
from 8 ns.

One transient for both ranges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A transient that reads one range from 8 to 15.4 ns, switches RANGE at
15.4 ns in 20 ps and reads the other range in a window of 7.4 ns opened S
after the switch would have saved up to a fifth of the two range passes. The
range read first gave the reference figures exactly. The range read second
did not settle:

.. list-table:: Ratio and largest product at RFOUT of the range read second
   :header-rows: 1

   * - Run
     - Reference
     - S = 1 ns
     - S = 2 ns
     - S = 4 ns
   * - tt, VTUNE 0.2 V, fine then wide
     - 31.99965, -84.3 dBc
     - 31.96735, -54.4 dBc
     - 31.98941, -63.2 dBc
     - 31.99573, -73.6 dBc
   * - slow_hot, VTUNE 0.2 V, fine then wide
     - 31.99971, -97.7 dBc
     - 31.93539, -51.5 dBc
     - 31.98369, -60.8 dBc
     - 31.99199, -67.3 dBc
   * - tt, VTUNE 0.2 V, wide then fine
     - 31.99975, -92.4 dBc
     - 32.08267, -37.0 dBc
     - 32.06811, -40.7 dBc
     - 32.02109, -54.9 dBc
   * - slow_hot, VTUNE 0.2 V, wide then fine
     - 31.99975, -94.4 dBc
     - 32.11674, -33.3 dBc
     - 32.11078, -38.9 dBc
     - 32.02875, -55.4 dBc

A tenth of the ratio's margin is 0.002. The carrier is still moving long
after the switch: at tt, VTUNE 0.2 V, the wide carrier read 22 MHz above its
settled 23.0706 GHz in the fifth nanosecond after the switch and 3 MHz above
it in the tenth, and the fine carrier 5.7 MHz below its 23.8942 GHz in the
tenth (carrier from the tank's zero crossings over 1 ns).

Range windows opened earlier or closed at the fifth edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Windows of 7.4 ns opened before 8 ns, read at the ten runs, moved the
figures as follows (largest share of a tenth of the margin of the row that
reads each figure, over both ranges):

.. list-table::
   :header-rows: 1

   * - Window opens at
     - Ratio
     - Duty cycle
     - ``spur_dbc``
     - ``tank_cm_product_db`` (stretch)
   * - 7.5 ns
     - 0.08
     - 0.59
     - 0.66
     - 0.99
   * - 7 ns
     - 0.14
     - 0.49
     - 0.80
     - 1.00
   * - 6 ns
     - 1.03
     - 0.54
     - 1.65
     - 1.96

Half a nanosecond earlier would cut each range pass by 3 %, against moves of
two thirds of a tenth, so the windows still open at 8 ns. A window that ends
at the fifth DIV32 edge after 8 ns, and so holds exactly four periods, would
cut a range pass by 8 % on average, but it moved ``spur_dbc`` by 1.12 tenths
of its margin (slow_hot, VTUNE 1.0 V, fine range), because the products lie
at the measurement's floor and follow every change of the window.

Looser solver tolerances
~~~~~~~~~~~~~~~~~~~~~~~~
In the range passes at tt, VTUNE 0.2 V, reltol 3e-3 and 1e-2 took 6 % and
11 % fewer Newton iterations than the default 1e-3, and moved ``spur_dbc`` by
1.6 and 2.6 tenths of its margin in the wide range and by 1.3 and 4.0 in the
fine range. In the DIVOUT pass, reltol 1e-2 took 8 % fewer iterations at tt,
VTUNE 0.2 V, and moved the ratio by 0.0001 there and by 0.0002 at fast_cold,
VTUNE 0.2 V. Abstol 1e-9 with vntol 1e-5 saved 3 % of the iterations at tt
and moved the ratio by less than 0.00001. Each of these saves less than the scatter of the CPU time
of one run beside others, so none was kept.

DIVOUT pass at 12.5 ps
~~~~~~~~~~~~~~~~~~~~~~
With trtol 100 the pass took 1814 steps in place of 2264, none of them cut.
The ratio read 64.00419 against 63.99897 at tt, VTUNE 0.2 V, 1.07 tenths of
its margin, and 63.99838 against 63.99976 at fast_cold, VTUNE 0.2 V.

Steps of the power bench
~~~~~~~~~~~~~~~~~~~~~~~~

Each step was run by hand on the power deck of the reference run. A tenth
of the margin is 0.344 mW for ``total_mw`` and 0.0109 mA for
``prescaler_ma``.

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - CPU-seconds
     - ``total_mw``
     - ``prescaler_ma``
     - Window (ns)
   * - 2 ps (before)
     - 5614
     - 211
     - 26.5582
     - 5.89071
     - 7.984 to 10.711
   * - 3 ps
     - 3750
     - 147
     - 26.5581
     - 5.88961
     - 7.999 to 10.732
   * - 4 ps
     - 2824
     - 124
     - 26.5523
     - 5.88909
     - 8.017 to 10.757
   * - 5 ps
     - 2341
     - 103
     - 26.5414
     - 5.88755
     - 8.040 to 10.788
   * - 6 ps
     - 2790
     - 124
     - 26.5396
     - 5.88832
     - 8.053 to 10.806
   * - 8 ps
     - 3158
     - 138
     - 26.5395
     - 5.88832
     - 8.052 to 10.806
   * - 8 ps, trtol 100
     - 1413
     - 76
     - 26.5344
     - 5.88810
     - 8.145 to 10.933
   * - 10 ps, trtol 100 (now)
     - 1134
     - 61
     - 26.5380
     - 5.88885
     - 8.236 to 11.058

From 6 ps on, the default truncation error control cuts the step back to
about 4 ps, so the run grows dearer. With trtol 100 the step stays as given.
The CPU-seconds come from runs made one after the other beside other jobs on
this machine and scatter by about a tenth, so only the section above
compares CPU times.
