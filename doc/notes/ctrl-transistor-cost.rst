stork_ctrl as transistors in the whole-circuit runs
===================================================

Failure
-------
With stork_ctrl's synthesised cells on DIV32, one vco run (tt, 7 ns at 2 ps)
took 131.8 s of CPU against 25.7 s with the clock inverters of four
flip-flops that stood in for the logic before. Both runs took the same 3514
time points and about 11,400 iterations, and the matrix load time rose from
15.5 s to 112.8 s, so the cost is the device evaluations alone. A divider run
that read DIVOUT at 1 ps over 24 ns took 14 CPU-minutes at tt and at
slow_hot. With the logic in every whole-prescaler run (the vco, power,
startup and divider benches) the sign-off would have taken several times its
CPU time. These runs were made on a netlist of the first cut of stork_ctrl
(15 flip-flops, about 700 MOS devices, no output driver), hand converted for
the measurement and never committed.

Cause
-----
The logic is about 700 PSP devices of the kit's cells, against about 110 MOS
devices and six HBTs in the rest of the circuit, and every device is
evaluated at every time point of the 24 GHz transient, whether it switches
or not.

Fix
---
Only the runs that read DIVOUT simulate the cells. The divider bench reads
DIV32 in its two 1 ps passes with ``ctrl_logic=0``, where DIV32 drives the
input stage of stork_ctrl's clock pins alone (``spice/ctrl_clock_load.spice``:
the input inverter of each flip-flop into its cell's clock node), and then
runs a third pass, wide range, with ``ctrl_logic=1``, which holds four DIVOUT
periods at the lowest carrier. The count of carrier periods in a DIVOUT
period does not depend on the step. The vco and startup benches keep the
clock-pin load, and the power bench runs the cells at 2 ps and averages every
supply over one DIVOUT period. The pin cells of DIV and RESET_N come with the
logic too: placed in every run, their 15 devices made the small driven decks
of the model bench and every front-only transient dearer, and the clean-clone
run of commit 4aeb25a took 260.0 CPU-minutes (58.6 in the model bench, 70.1
in the divider bench) against 180.6 for commit 54b9457 run just before it on
the same machine.

The step of the DIVOUT pass was chosen from hand runs of the divider deck's
third pass. On the first-cut netlist (slow_hot, VTUNE 0.2 V, 21 ns):

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - CPU
     - Carrier over DIVOUT
   * - 4 ps
     - 5267
     - 213 s
     - 63.9994
   * - 5 ps
     - 4360
     - 175 s
     - 64.0011
   * - 8 ps
     - 5611
     - 220 s
     - 64.0001

Above 5 ps the truncation error control takes smaller steps of its own. On
the present netlist with a clean-clone run beside it (slow_hot, VTUNE 0.2 V,
22 ns), a looser truncation error lets the step grow:

.. list-table::
   :header-rows: 1

   * - Step
     - Time points
     - CPU
     - Carrier over DIVOUT
     - DIVOUT frequency
   * - 5 ps
     - 4566
     - 221 s
     - 63.9991
     - 0.3474 GHz
   * - 5 ps, reltol 3e-3
     - 4414
     - 213 s
     - 63.9989
     - 0.3474 GHz
   * - 8 ps, trtol 20
     - 2766
     - 158 s
     - 63.9968
     - 0.3426 GHz
   * - 10 ps, trtol 20
     - 2317
     - 141 s
     - 64.0015
     - 0.3386 GHz

The pass ran at 8 ps with trtol 20 until it moved to 10 ps with trtol 100
(note on the divider bench's cost). Its carrier runs slow from the
integration's phase error, which moves no count, so the datasheet takes
DIVOUT's frequency from DIV32 in the 1 ps pass and its ratio, duty cycle and
edges from this pass. At 1 ps over 24 ns the first-cut netlist read 63.9981 at tt
and 63.9993 at slow_hot, against the row's 63.95 to 64.05.

Through the whole sign-off the change still costs more than the 15 % it was
allowed: the clean-clone ``.ci/run`` of commit 0e15670 took 2648 s and
256.3 CPU-minutes on 8 cores against 1859 s and 180.6 for commit 54b9457 run
just before it on the same machine, with 58.8 CPU-minutes in the divider
bench against about 26 before. It stands on the pending list as ``ci_cost``.
