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
runs a third pass, wide range, with ``ctrl_logic=1`` at 5 ps, which holds
four DIVOUT periods at the lowest carrier. The count of carrier periods in
a DIVOUT period does not depend on the step. The vco and startup benches
keep the clock-pin load, and the power bench runs the cells at 2 ps and
averages every supply over one DIVOUT period.

The step of the DIVOUT pass was chosen from hand runs of the divider deck's
third pass on the same first-cut netlist (slow_hot, VTUNE 0.2 V, 21 ns):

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

Above 5 ps the truncation error control takes smaller steps of its own, so
5 ps is the cheapest step. At 1 ps the same pass over 24 ns read 63.9981 at
tt and 63.9993 at slow_hot, against the row's 63.95 to 64.05.
