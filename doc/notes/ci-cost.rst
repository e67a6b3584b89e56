Cost of the sign-off
====================

The sign-off's CPU time is set by the whole-circuit transients. Each bench
keeps every row, corner, mismatch sample and VTUNE point, and a step or a
window moves only where every binding figure stays within a tenth of its
margin of the bench before it. The table gives the CPU time of each bench in
two clean-clone runs of ``bash .ci/run`` with an empty HOME, each alone on
this machine of 8 cores, one after the other: commit edec097, the first to
sign off with stork_ctrl, and commit 7b7df8a. The CPU time of each bench was
read from the processes of its run folders every 3 s, so the sampled totals
fall short of ``/usr/bin/time``.

.. list-table::
   :header-rows: 1

   * - Bench
     - edec097 (CPU-minutes)
     - 7b7df8a (CPU-minutes)
     - What changed
   * - divider
     - 53.8
     - 43.4
     - DIVOUT pass at 10 ps with no step cut, range windows end at 15.4 ns
   * - model
     - 50.0
     - 42.3
     - transistors at 1.5 ps read as at 1 ps
   * - output
     - 24.3
     - 19.9
     - the four IREF stretch rows moved to ``make margins``
   * - startup
     - 39.5
     - 16.4
     - 4 ps, where the tank noise source's breakpoints no longer cut the step
   * - tuning
     - 22.7
     - 12.2
     - 2 ps read as at 1 ps
   * - planted fault fine_cap_typo (model, tt)
     - 8.3
     - 7.2
     -
   * - planted fault skipped_stage (divider, tt)
     - 4.9
     - 4.2
     -
   * - planted fault range_phase (tuning, tt)
     - 3.8
     - 2.0
     -
   * - vco of stork_core
     - 5.4
     - 3.7
     - read from 3 ns
   * - vco of stork
     - 1.7
     - 1.1
     - read from 3 ns
   * - power
     - 3.6
     - 3.6
     -
   * - divider_sensitivity
     - 3.7
     - 2.9
     -
   * - output_load
     - 3.2
     - 2.6
     -
   * - divider_tap
     - 2.7
     - 2.3
     -
   * - noise
     - 1.9
     - 1.6
     -
   * - ctrl_flow
     - 1.0
     - 1.1
     -
   * - pushing
     - 0.9
     - 0.8
     -
   * - tests
     - 0.8
     - 0.7
     -
   * - every other bench
     - 0.9
     - 0.7
     -
   * - build, installation and signoff itself
     - 3.2
     - 3.1
     -
   * - sampled total
     - 236.3
     - 171.6
     -
   * - ``/usr/bin/time``, user plus system
     - 245.4
     - 181.3
     -
   * - wall time
     - 2524 s
     - 1716 s
     -

The benches that did not change moved by up to a fifth between the two runs,
because a deck's CPU time grows with the runs beside it. The spec phase of
``signoff run signoff/stork.toml`` took 1759 and 1231 s and its planted
faults 526 and 262 s. The faults' phase is now set by the divider's three
passes at tt, since the model bench splits each pass over the cores that no
other task is using (the passes give the same figures in one deck or three).

Figures that moved
------------------

Every binding row's figure of the run of 7b7df8a was compared with that of
edec097 at every corner, VTUNE point and sample. The largest moves against a
tenth of the margin to the row's limit (for the error rows, the upper limit):

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - edec097
     - 7b7df8a
     - Share of a tenth
   * - model_wide
     - slow_cold
     - 0.8686 %
     - 0.8583 %
     - 0.78
   * - divout_ratio
     - slow_cold, VTUNE 1.0 V
     - 63.9975
     - 64.0006
     - 0.64
   * - startup_wide
     - slow_cold, VTUNE 0.2 V, sample 3
     - -6.110 dBm
     - -6.518 dBm
     - 0.59
   * - startup_fine
     - slow_cold, VTUNE 0.2 V, sample 3
     - -3.739 dBm
     - -4.225 dBm
     - 0.53
   * - model_fine
     - tt
     - 0.2004 %
     - 0.1902 %
     - 0.51 (against the floor at 0)
   * - fine_high
     - tt
     - 24.2733 GHz
     - 24.2802 GHz
     - 0.47
   * - startup_divider_fine
     - slow_cold, VTUNE 1.0 V, sample 6
     - 0.0022 %
     - 0.0061 %
     - 0.41
   * - function
     - slow_hot
     - -5.437 dBm
     - -5.302 dBm
     - 0.29
   * - fine_low
     - tt
     - 23.8955 GHz
     - 23.9014 GHz
     - 0.26

The output, power, prescaler current, VSWR, tap, first-stage and stork_ctrl
rows read exactly as before. The stretch row margin_fine_high now reads met
(24.2802 against 24.275 GHz) where it read missed at 1 ps, within the
residue of the tuning bench's correction (note on the steps of the tuning
and output benches). The notes on the divider bench's cost, on the cost of
the startup and vco benches and on the step of the model's transistor runs
give each bench's own comparison.

Tried and kept out
------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Why it was not kept
   * - output bench at 2 ps
     - peak VCE at fast_cold moved -35.0 mV against a tenth of 14.9 mV
   * - output windows from 5 ns
     - peak VCE moved -24.1 mV against 14.9 mV
   * - divider ranges at 2 ps
     - the products near the carrier read up to 35 dB higher
   * - startup ending before 21 ns
     - the DIV32 ratio moves by more than a tenth or the window holds three periods

Two cores
---------

A clean clone of commit f8015ef, whose benches are those of 7b7df8a, was run
under ``taskset -c 0,1`` alone on this machine after the run on 8 cores.
It passed in 6333 s (105.5 minutes) and 204.3 CPU-minutes, with 5196 s
in the spec phase of ``signoff run signoff/stork.toml`` (1231 s on 8 cores)
and 713 s in its planted faults, above
the 75 minutes that it aims at there, and the cut is not finished.
