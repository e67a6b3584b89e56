Cost of the sign-off
====================

The sign-off's CPU time is set by the whole-circuit transients. Each bench
keeps every row, corner, mismatch sample and VTUNE point, and a step or a
window moves only where every binding figure stays within a tenth of its
margin of the bench before it. The table gives the CPU time of each bench in
two clean-clone runs of ``bash .ci/run`` with an empty HOME and ``../shared``
beside them, each alone on this machine of 8 cores: commit 7b7df8a, whose
benches are those of commit d994fec, and commit 803bb55. The CPU time of each
bench was read from the processes of its run folders every 3 s, so the
sampled totals fall short of ``/usr/bin/time``, and a bench that did not
change can move by up to a fifth between runs, because a deck's CPU time
grows with the runs beside it.

.. list-table::
   :header-rows: 1

   * - Bench
     - 7b7df8a (CPU-minutes)
     - 803bb55 (CPU-minutes)
     - What changed
   * - divider
     - 43.4
     - 37.8
     - DIVOUT pass ends at 21.8 ns (note on the cost of the divider and
       power benches)
   * - model
     - 42.3
     - 23.5
     - shorter driven and tap windows, a first pass that follows the blocks'
       frequency slope, so that no point is taken again (note on the cost of
       the model bench)
   * - startup
     - 16.4
     - 17.9
     -
   * - output
     - 19.9
     - 14.4
     - 2 ps, read from 5 ns, peaks without the rows that ``linearize``
       extrapolates (note on the output bench's extrapolated rows)
   * - tuning
     - 12.2
     - 9.5
     - 2.5 ps, windows from 2.5 and 3.5 ns (note on the coarser steps of the
       tuning and vco benches)
   * - planted fault fine_cap_typo (model, tt)
     - 7.2
     - 5.4
     - as the model bench
   * - planted fault skipped_stage (divider, tt)
     - 4.2
     - 3.8
     - as the divider bench
   * - planted fault range_phase (tuning, tt)
     - 2.0
     - 1.3
     - as the tuning bench
   * - divider_sensitivity
     - 2.9
     - 3.2
     -
   * - output_load
     - 2.6
     - 2.2
     - read from 5 to 6 ns, peaks as in the output bench
   * - vco of stork_core
     - 3.7
     - 1.8
     - 3 ps, read from 2 to 3 ns
   * - divider_tap
     - 2.3
     - 1.4
     - 1 ps in place of 0.5 ps
   * - tests
     - 0.7
     - 1.0
     - 325 tests in place of 305
   * - power
     - 3.6
     - 0.9
     - 10 ps with trtol 100, as the DIVOUT pass
   * - pushing
     - 0.8
     - 0.8
     -
   * - vco of stork
     - 1.1
     - 0.7
     - as above
   * - ctrl_flow
     - 1.1
     - 0.7
     -
   * - noise
     - 1.6
     - 0.6
     - carrier and swing at 2 ps from 4 to 5 ns
   * - every other bench and fault
     - 0.7
     - 0.6
     -
   * - build, installation and signoff itself
     - 3.1
     - 2.3
     -
   * - sampled total
     - 171.6
     - 130.0
     -
   * - ``/usr/bin/time``, user plus system
     - 181.3
     - 140.3
     -
   * - wall time
     - 1716 s
     - 1273 s
     -

Commit 803bb55 takes 0.774 of the CPU time of 7b7df8a. The spec phase of
``signoff run signoff/stork.toml`` took 997 s against 1231 s and its planted
faults 235 s against 262 s. ``make check`` now runs the tests and
``signoff run signoff/stork_core.toml`` beside ``signoff/stork.toml``, into
logs that it prints after it, so that no core waits for them. In the run of
803bb55 the tests (166 s) and stork_core (about 140 s) ended within the spec
phase of stork, which saves their wall time but none of their CPU time.

The noise bench reads its carrier and swing at 2 ps from 4 to 5 ns in place
of 1 ps from 6 to 7 ns. Its phase noise (a stretch row) moved by 0.043 dB at
most, at fast_hot (-99.5765 to -99.6198 dBc/Hz), against a tenth of 0.76 dB.

Figures that moved
------------------

Every row's figure of the run of 803bb55 was compared with that of the run
of 7b7df8a at every corner, VTUNE point and sample (extracted core). The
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

A clean clone of commit f8015ef, whose benches are those of 7b7df8a, passed
under ``taskset -c 0,1`` alone on this machine in 6333 s (105.5 minutes) and
204.3 CPU-minutes, with 5196 s in the spec phase of ``signoff run
signoff/stork.toml`` and 713 s in its planted faults.
