Start-up settling times
=======================

The startup bench saves its two transients from power-on, and ``measure.py
startup`` takes the output and bias figures from the last nanosecond and the
carrier-to-DIV32 ratio from the last 8 ns, as before. From the whole run it
also prints two settling times for each range, measured from the start of the
supply ramp, and the later of the two ranges for each.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``{range}_carrier_settle_ns``
     - Start of the first group of 12 whole core periods (about 1 ns) after which every group's
       carrier is within 2 MHz of the last group's. The groups end at the run's last core edge.
   * - ``{range}_div32_settle_ns``
     - The DIV32 rising edge after which every DIV32 period holds 32 carrier periods at RFOUT
       within 0.1 %.
   * - ``carrier_settle_ns``, ``div32_settle_ns``
     - The later range of each.

A run whose last window is off (the last DIV32 period), or that settles only in
its last window, fails and prints no settling time for that range. Each DIV32
period is counted on its own stretch of RFOUT, because one level for the whole
run would miss the carrier's edges while it grows from noise.

First run
---------
One run at slow_cold, VTUNE 0.2 V, without a mismatch sample (``signoff sim
signoff/stork.toml startup --corner slow_cold --samples 0 --at vtune=0.2``,
extracted core, commit 75b7d6e) gave the figures below. The first core edge
that the measurement counts, where the tank swing passes a fifth of its final
amplitude, is at 8.5 ns in the wide range and 8.3 ns in the fine range.

=====  =================  ==================  ===============================
Range  carrier settle     DIV32 settle        carrier 1 ns before settling
=====  =================  ==================  ===============================
wide   22.06 ns           23.56 ns            2.52 MHz above its final value
fine   27.80 ns           24.34 ns            2.10 MHz above its final value
=====  =================  ==================  ===============================

The carrier falls throughout, by about 8 MHz from 15.7 to 35 ns in the wide
range and 30 MHz in the fine range, where the parked pair's control node
settles last. The DIV32 periods hold 32.03 to 32.045 carrier periods from 17 to
23 ns and 32.010 at 34 ns, so the DIV32 settling time is set by how fast that
excess falls (about 0.002 carrier periods per nanosecond), and a sample or
VTUNE point at which it stays above 0.032 would fail. The 16 samples of the
start-up rows have not been run with these figures.

The output, bias and ratio figures read the same to seven digits as the
bench of commit 7a57897, which saved from 28 ns (wide -5.51023 dBm, ratio
error 0.04474 %, fine -3.012882 dBm, 0.04761 %), and the waveforms of the last
8 ns are the same but for the first sample of the earlier run. The run took
448 CPU-seconds against 436 for the earlier bench, side by side on one machine.
