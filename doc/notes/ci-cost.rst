Cost of the sign-off
====================

The sign-off's CPU time is set by the whole-circuit transients. Each bench
keeps every row, corner, mismatch sample and VTUNE point, and a step or a
window moves only where every binding figure stays within a tenth of its
margin of the bench before it. The table gives the CPU time of each bench in
two clean-clone runs of ``bash .ci/run`` with an empty HOME and ``../shared``
beside them, each alone on this machine of 8 cores, one right after the
other: commit d994fec, whose benches are those of the earlier run of commit
7b7df8a, and commit 803bb55. The CPU time of each bench was read from the
processes of its run folders every 3 s, so the sampled totals fall short of
``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Bench
     - d994fec (CPU-minutes)
     - 803bb55 (CPU-minutes)
     - What changed
   * - divider
     - 36.3
     - 35.7
     - DIVOUT pass ends at 21.8 ns (note on the cost of the divider and
       power benches)
   * - model
     - 30.8
     - 25.3
     - shorter driven and tap windows, a first pass that follows the blocks'
       frequency slope, so that no point is taken again (note on the cost of
       the model bench)
   * - startup
     - 13.4
     - 12.4
     -
   * - output
     - 16.7
     - 10.4
     - 2 ps, read from 5 ns, peaks without the rows that ``linearize``
       extrapolates (note on the output bench's extrapolated rows)
   * - tuning
     - 11.6
     - 7.3
     - 2.5 ps, windows from 2.5 and 3.5 ns (note on the coarser steps of the
       tuning and vco benches)
   * - planted fault fine_cap_typo (model, tt)
     - 5.7
     - 4.1
     - as the model bench
   * - planted fault skipped_stage (divider, tt)
     - 3.3
     - 3.6
     - as the divider bench
   * - planted fault range_phase (tuning, tt)
     - 1.7
     - 1.2
     - as the tuning bench
   * - divider_sensitivity
     - 2.3
     - 2.1
     -
   * - output_load
     - 2.1
     - 1.6
     - read from 5 to 6 ns, peaks as in the output bench
   * - vco of stork_core
     - 2.1
     - 1.5
     - 3 ps, read from 2 to 3 ns
   * - divider_tap
     - 2.0
     - 0.8
     - 1 ps in place of 0.5 ps
   * - tests
     - 0.9
     - 0.8
     - 325 tests in place of 305
   * - power
     - 2.8
     - 1.1
     - 10 ps with trtol 100, as the DIVOUT pass
   * - pushing
     - 0.7
     - 0.6
     -
   * - vco of stork
     - 1.0
     - 0.4
     - as above
   * - ctrl_flow
     - 0.8
     - 0.7
     -
   * - noise
     - 1.2
     - 0.6
     - carrier and swing at 2 ps from 4 to 5 ns
   * - every other bench and fault
     - 0.3
     - 0.2
     -
   * - build, installation and signoff itself
     - 1.7
     - 1.5
     -
   * - sampled total
     - 137.1
     - 111.9
     -
   * - ``/usr/bin/time``, user plus system
     - 146.9
     - 120.9
     -
   * - wall time
     - 1399 s
     - 1105 s
     -

Commit 803bb55 takes 0.823 of the CPU time of d994fec and 0.79 of its wall
time. The spec phase of ``signoff run signoff/stork.toml`` took 854 s against
1004 s and its planted faults 223 s against 201 s. ``make check`` now runs
the tests and ``signoff run signoff/stork_core.toml`` beside
``signoff/stork.toml``, into logs that it prints after it, so that no core
waits for them, which saves their wall time but none of their CPU time.

The machine's speed moved by about a third within the session. An earlier
run of 803bb55, 1.5 hours before, took 1273 s and 140.3 CPU-minutes, and its
unchanged startup bench 17.9 CPU-minutes against 12.4 in the later run, so
only runs made one right after the other are compared here.

The noise bench reads its carrier and swing at 2 ps from 4 to 5 ns in place
of 1 ps from 6 to 7 ns. Its phase noise (a stretch row) moved by 0.043 dB at
most, at fast_hot (-99.5765 to -99.6198 dBc/Hz), against a tenth of 0.76 dB.

Figures that moved
------------------

Every row's figure of the run of 803bb55 was compared with that of the run
of 7b7df8a at every corner, VTUNE point and sample (extracted core). The run
of d994fec gave every figure of 7b7df8a exactly, and the three runs of
803bb55 gave the same figures. The
largest moves against a tenth of the margin to the row's limit (for the
error rows, the upper limit):

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - 7b7df8a
     - 803bb55
     - Share of a tenth
   * - vce_peak_fast_cold
     - fast_cold, VTUNE 0.9 V
     - 1.3510 V
     - 1.3182 V
     - 2.20, a correction (below)
   * - fundamental_wide
     - tt, VTUNE 0.2 V, sample 5
     - -66.02 dBc
     - -69.06 dBc
     - 0.60
   * - model_wide
     - slow_hot
     - 0.8649 %
     - 0.8570 %
     - 0.58
   * - fundamental_fine
     - tt, VTUNE 0.6 V, sample 5
     - -65.83 dBc
     - -68.62 dBc
     - 0.55
   * - vce_peak
     - fast_hot, VTUNE 1.0 V
     - 1.1590 V
     - 1.1410 V
     - 0.53
   * - fine_high
     - tt
     - 24.2802 GHz
     - 24.2883 GHz
     - 0.52
   * - vce_peak_vswr_hot
     - fast_hot, VTUNE 0.9 V
     - 1.2658 V
     - 1.2553 V
     - 0.45
   * - output_wide
     - slow_hot, VTUNE 0.2 V
     - -8.008 dBm
     - -8.091 dBm
     - 0.42
   * - divout_ratio
     - slow_cold, VTUNE 1.0 V
     - 64.0006
     - 64.0024
     - 0.38
   * - fine_low
     - tt
     - 23.9014 GHz
     - 23.9095 GHz
     - 0.36
   * - function
     - tt
     - -2.310 dBm
     - -2.474 dBm
     - 0.21

The peak VCE at fast_cold read the first row of its wave files in the run of
7b7df8a, a row that ``linearize`` extrapolates because ngspice keeps no time
point before a start time. The simulated peaks there are 1.3278 and 1.3218 V
at VTUNE 0.9 and 1.0 V, and against them the new bench moves by 0.56 of a
tenth (note on the output bench's extrapolated rows). Every row of the
prescaler, start-up, spurs, duty cycle, tap and stork_ctrl reads exactly as
before, and no stretch row changed between met and missed.

What holds the cost now
-----------------------

Many figures that gate a further cut sit at their measurement's floor, where
any change of step or window moves them by about a tenth of their margin:

- the divider's products at RFOUT (``spur_dbc``, -84 to -110 dBc) and the
  carrier over DIVOUT (a tenth is 0.004), so the range passes stay at 1 ps
  from 8 ns and the DIVOUT pass at 10 ps;
- the start-up ratio (a tenth is 0.009 %), whose window must close at 21 ns
  because the fine carrier settles only at about 16 ns at slow_cold;
- the model's transistor carrier at slow_hot, wide range, VTUNE 1.0 V, whose
  thirteenth zero crossing lies 0.56 ps inside its window end, so one period
  fewer moves model_wide there by a tenth.

The DIVOUT pass evaluates stork_ctrl's 752 PSP devices at every step, about
140 CPU-seconds a run and a fifth of the spec phase's CPU time. Each ``alterparam`` with
its ``reset`` parses the netlist and the kit's model files again, about 1 s
of CPU time, and the sign-off holds several hundred of them (18 a tuning run,
one a driven run of the model). Instances that share one transient would
save that parsing. A transient that changes VTUNE or the drive with
``alter`` and no ``reset`` crashed ngspice, and an altered sine started its
next transient from the last time point, which failed to converge at
slow_hot.

Before 7b7df8a
--------------

Commit edec097, the first to sign off with stork_ctrl, took 2524 s and
245.4 CPU-minutes alone on this machine, and commit 7b7df8a 1716 s and 181.3.
That cut set the tuning bench to a corrected 2 ps, the startup bench to 4 ps,
the model's transistors to a corrected 1.5 ps, the DIVOUT pass to 10 ps with
no step cut and the range windows to end at 15.4 ns, and moved four IREF
stretch rows to ``make margins`` (notes on the steps of the tuning and
output benches, on the cost of the startup and vco benches, on the step of
the model's transistor runs and on the divider bench's cost).

Two cores
---------

Under ``taskset -c 0,1`` a clean clone of commit 803bb55, run alone on this
machine between its two runs on 8 cores, passed in 3586 s (59.8 minutes) and
117.6 CPU-minutes, with 3239 s in the spec phase of ``signoff run
signoff/stork.toml`` and 310 s in its planted faults. In an earlier session
a clean clone of commit f8015ef, whose benches are those of 7b7df8a, passed
the same way in 6333 s (105.5 minutes) and 204.3 CPU-minutes, with 5196 s in
the spec phase and 713 s in the faults. Those two runs lie a day apart and
the machine's speed moves within a day, so their ratio (0.58) is not a
measure of the cut. The run of d994fec on 2 cores was not repeated beside
that of 803bb55.

.. list-table:: CPU-minutes by bench on 2 cores, commit 803bb55 (sampled)
   :header-rows: 1

   * - Bench
     - CPU-minutes
   * - divider
     - 38.6
   * - model
     - 20.0
   * - startup
     - 12.7
   * - output
     - 9.7
   * - tuning
     - 6.8
   * - planted faults fine_cap_typo, skipped_stage and range_phase
     - 8.3
   * - divider_sensitivity, output_load, vco of stork_core, divider_tap
     - 6.6
   * - every other bench, the tests, build and signoff itself
     - 5.9
   * - sampled total
     - 108.6
