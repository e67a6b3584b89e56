DIVOUT from the flip-flop alone
===============================

Failure
-------
With stork_ctrl's divout flip-flop (sg13g2_dfrbpq_1) driving the pin
directly into one CMOS gate and 50 fF, the ctrl_gates bench gave DIVOUT a
10 to 90 % rise of 494 ps and a fall of 354 ps at tt, a third of the high
time at the carrier over 64 (first cut of stork_ctrl, working tree never
committed).

Cause
-----
The cell's output inverter (n 0.74 um, p 1.12 um) is sized for a few
gates of the kit, and the pin's load is about 55 fF.

Fix
---
``divout_driver`` follows the flip-flop: a predriver of n 1 um and p 2 um
and an output stage of n 3 um and p 6 um in two fingers each. The same bench
then gave 96 ps and 82 ps at tt and 121 ps and 106 ps at slow_hot, with the
driver's current included in the logic's supply.
