Cost of the startup and vco benches
===================================

The startup bench runs both of its power-on transients to 21 ns at a 4 ps
step, and the vco bench simulates to 4 ns and reads the carrier from 3 ns.
Both read their waveforms as before: the startup bench takes the output and
bias figures from the last nanosecond and the DIV32 ratio from the last 8 ns,
and the vco bench reads the whole window that it saves. Every figure in this
note comes from the extracted core.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU-seconds before
     - CPU-seconds now
     - Ratio
   * - startup
     - 16
     - 2062
     - 1078
     - 0.52
   * - vco, signoff/stork.toml
     - 5
     - 117
     - 76
     - 0.65
   * - vco, signoff/stork_core.toml
     - 5
     - 313
     - 186
     - 0.59

Each bench was timed with ``/usr/bin/time`` (user plus system of ``signoff
sim`` with ``-j 1``) on one machine of 8 cores, which also ran other jobs. The
benches of commit edec097 and of commit 415e0f0 ran in two sequences started
together, startup first.

Step of the startup bench
-------------------------

The tank noise source (``trrandom``, held for 10 ps) sets a breakpoint at each
of its samples. After every breakpoint ngspice cuts the step to a tenth and
doubles it back to the step given, so at 3 ps every 10 ps of the run takes six
time points. At 4 ps the doubled steps (0.4, 0.8, 1.6 and 3.2 ps) and one
whole step end exactly on the next sample, which ngspice then reaches without
a cut, and from there it sets none of the source's breakpoints. They return at
the deck's own breakpoints (the end of the supply ramp at 1 ns) and lapse
again within 20 ps, so each pass runs at plain 4 ps steps. The source still
injects the same seeded samples, each held for 10 ps. At every other step
tried the breakpoints stay, as the time points of the first 0.4 ns of the wide
pass show (slow_cold, VTUNE 0.2 V, without mismatch, deck of commit edec097 at
each step):

.. list-table::
   :header-rows: 1

   * - Step
     - Time points in the first 0.4 ns
   * - 2 ps
     - 325
   * - 2.5 ps
     - 285
   * - 3 ps
     - 246
   * - 3.5 ps
     - 245
   * - 4 ps
     - 114
   * - 5 ps
     - 205
   * - 6 ps
     - 205
   * - 8 ps
     - 186
   * - 10 ps
     - 183

A whole pass to 21 ns takes 27305 time points at 1 ps, 12606 at 3 ps and 5272
or 5273 at 4 ps. A step above 4 ps would therefore cost about twice as much as
4 ps and was not run in full.

The bench at 4 ps (commit 415e0f0) was run on all eight mismatch samples at
VTUNE 0.2 and 1.0 V, slow_cold, and compared with the same 16 runs at 3 ps in
the clean-clone run of commit edec097. A rerun of the 3 ps deck on this
machine gave the same figures to seven digits. Each row below gives the run
whose move is largest against a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - 3 ps
     - 4 ps
     - Where
     - A tenth of its margin there
   * - ``wide_dbm``
     - -6.110 dBm
     - -6.518 dBm
     - VTUNE 0.2 V, sample 3
     - 0.69 dB
   * - ``fine_dbm``
     - -3.739 dBm
     - -4.225 dBm
     - VTUNE 0.2 V, sample 3
     - 0.93 dB
   * - ``wide_div32_error_pct``
     - 0.0019 %
     - 0.0032 %
     - VTUNE 1.0 V, sample 4
     - 0.0098 %
   * - ``fine_div32_error_pct``
     - 0.0022 %
     - 0.0061 %
     - VTUNE 1.0 V, sample 6
     - 0.0098 %
   * - ``wide_bias_error_mv``
     - 0.33 mV
     - 0.39 mV
     - VTUNE 0.2 V, sample 3
     - 0.47 mV (the 5 mV check)
   * - ``fine_bias_error_mv``
     - 0.297 mV
     - 0.300 mV
     - VTUNE 1.0 V, sample 6
     - 0.47 mV

The largest move is 0.59 of a tenth of its margin (``wide_dbm``). The power
reads lower in every run, by 0.11 to 0.49 dB in the wide range and 0.35 to
0.49 dB in the fine range. The ratio errors lie between 0.00022 and 0.0081 %
(0.00015 to 0.0079 % at 3 ps), so the prescaler divides by 32 in every run.
The settling times move by up to one group of 12 core periods (about 1 ns) for
the carrier and two DIV32 periods for DIV32, mostly later. The latest carrier
settling time is 16.91 ns (16.89 ns at 3 ps) and the latest DIV32 settling
time 13.31 ns (13.49 ns):

.. list-table::
   :header-rows: 1

   * - Range, VTUNE
     - Carrier within 2 MHz, 3 ps
     - 4 ps
     - DIV32 within 0.1 %, 3 ps
     - 4 ps
   * - wide, 0.2 V
     - 13.39 to 13.47 ns
     - 13.37 to 14.46 ns
     - 10.41 to 11.99 ns
     - 11.50 to 12.39 ns
   * - wide, 1.0 V
     - 9.14 to 10.16 ns
     - 10.08 to 11.08 ns
     - 9.42 to 11.92 ns
     - 10.89 to 12.69 ns
   * - fine, 0.2 V
     - 15.81 to 15.86 ns
     - 15.77 to 15.86 ns
     - 9.97 to 12.15 ns
     - 10.48 to 13.31 ns
   * - fine, 1.0 V
     - 15.88 to 16.89 ns
     - 15.86 to 16.91 ns
     - 9.50 to 13.49 ns
     - 11.35 to 12.20 ns

Against 1 ps the step costs more of the power's margin. The 3 ps deck of
commit edec097 was also run at 1 ps on samples 1 and 2 at both VTUNE points:

.. list-table::
   :header-rows: 1

   * - Run
     - 1 ps
     - 3 ps
     - 4 ps
     - A tenth of the margin at 1 ps
   * - wide, VTUNE 0.2 V, sample 1
     - -6.18 dBm
     - -6.52 dBm
     - -6.89 dBm
     - 0.68 dB
   * - wide, VTUNE 0.2 V, sample 2
     - -5.58 dBm
     - -5.90 dBm
     - -6.27 dBm
     - 0.74 dB
   * - wide, VTUNE 1.0 V, sample 1
     - -4.70 dBm
     - -5.09 dBm
     - -5.55 dBm
     - 0.83 dB
   * - wide, VTUNE 1.0 V, sample 2
     - -4.12 dBm
     - -4.51 dBm
     - -4.62 dBm
     - 0.89 dB
   * - fine, VTUNE 1.0 V, sample 1
     - -3.41 dBm
     - -3.80 dBm
     - -4.27 dBm
     - 0.96 dB

At 3 ps the power reads 0.33 to 0.40 dB below 1 ps in these runs, and at 4 ps
0.49 to 0.87 dB, which is past a tenth of the margin in two of the four wide
runs (0.71 against 0.68 dB and 0.86 against 0.83 dB, both sample 1). The
offset only ever lowers the power, so it cannot hide a carrier below the
row's limit. The ratio error and the bias error at 4 ps stay within 0.0019 %
and 0.06 mV of 1 ps in these runs.

End of the startup run
----------------------

Shorter runs were read from the 4 ps waveforms cut at an earlier end, with
the ratio window shortened so that it still opens near 13 ns.

.. list-table::
   :header-rows: 1

   * - End, ratio window
     - Ratio error, move over a tenth
     - Bias error, move over a tenth
     - Result
   * - 21 ns, 8 ns
     - 0.41
     - 0.13
     - holds
   * - 20 ns, 8 ns
     - 2.1
     - 0.52
     - fails
   * - 20 ns, 7.5 ns
     - 0.56
     - 0.52
     - holds, but opens before DIV32 has settled in two runs
   * - 20 ns, 7 ns
     - 0.44
     - 0.51
     - fails, sample 3 at VTUNE 0.2 V holds three DIV32 periods
   * - 19 ns, 7 ns
     - 2.1
     - 1.07
     - fails
   * - 19 ns, 6 ns
     -
     -
     - fails, ten runs hold three DIV32 periods

The ratio window must hold four whole DIV32 periods wherever its edges fall,
which takes five periods (7.2 ns at the lowest carrier, 22.23 GHz), and it
should open after the latest DIV32 settling time (13.3 ns at 4 ps, 13.5 ns at
3 ps). A run to 20 ns would save under 5 % of the bench,
so the run keeps its 21 ns and its 8 ns window.

Window of the vco bench
-----------------------

The vco deck was run at the five corners of both configurations on commit
edec097 with its save opened at 3 ns, and 1 ns windows from 3, 4 and 5 ns were
read with ``measure.py vco`` against the bench's window from 6 ns, which
reproduced the clean-clone run of that commit to seven digits. Carrier power
at RFOUT:

.. list-table::
   :header-rows: 1

   * - Configuration, corner
     - From 3 ns
     - From 4 ns
     - From 5 ns
     - From 6 ns
     - A tenth of its margin
   * - stork, tt
     - -2.310 dBm
     - -2.396 dBm
     - -2.439 dBm
     - -2.462 dBm
     - 0.75 dB
   * - stork, slow_cold
     - -3.009 dBm
     - -3.074 dBm
     - -3.107 dBm
     - -3.124 dBm
     - 0.69 dB
   * - stork, fast_hot
     - -2.101 dBm
     - -2.171 dBm
     - -2.213 dBm
     - -2.237 dBm
     - 0.78 dB
   * - stork, slow_hot
     - -5.302 dBm
     - -5.374 dBm
     - -5.413 dBm
     - -5.437 dBm
     - 0.46 dB
   * - stork, fast_cold
     - -0.200 dBm
     - -0.286 dBm
     - -0.326 dBm
     - -0.345 dBm
     - 0.97 dB
   * - stork_core, tt
     - -3.467 dBm
     - -3.556 dBm
     - -3.602 dBm
     - -3.626 dBm
     - 0.64 dB
   * - stork_core, slow_cold
     - -3.543 dBm
     - -3.605 dBm
     - -3.637 dBm
     - -3.656 dBm
     - 0.63 dB
   * - stork_core, fast_hot
     - -3.689 dBm
     - -3.764 dBm
     - -3.809 dBm
     - -3.835 dBm
     - 0.62 dB
   * - stork_core, slow_hot
     - -5.821 dBm
     - -5.890 dBm
     - -5.930 dBm
     - -5.954 dBm
     - 0.41 dB
   * - stork_core, fast_cold
     - -1.858 dBm
     - -1.948 dBm
     - -1.992 dBm
     - -2.012 dBm
     - 0.80 dB

From 3 ns the power reads 0.11 to 0.16 dB higher, at most 0.33 of a tenth of
its margin (stork_core, slow_hot), so the window opens at 3 ns. The deck of
commit 415e0f0, which runs to 4 ns, reads the carrier power at every corner
of both configurations as the 3 ns window above to seven digits. No row reads
the vco bench's carrier frequency, which reads 2 to 21 MHz higher from 3 ns
than from 6 ns (most at slow_cold).
