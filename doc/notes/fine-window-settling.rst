Fine-range window opened before the parked pair settled
========================================================

Every transient bench measured over 5 to 6 ns. In the fine range that window
read the carrier 24 MHz above a 25 ns window and the output 0.06 dB high at
tt, VTUNE 0.2 V, while the wide range read 0.2 MHz high.

Cause
-----
In the fine range the wide pair is parked on VPARK. As the oscillation grows,
the varactors move charge onto their control node, which holds about 1 pF and
returns to VPARK through the control resistor, the transmission gates and the
VPARK filter, a tail of about 5 ns. In the wide range the same node is driven
from VTUNE through 1 kohm and settles within a few hundred picoseconds.

Fix
---
The wide window opens at 6 ns and the fine window at 20 ns. At tt the fine
carrier read 23.9443, 23.9394, 23.9364 and 23.9318 GHz at 8, 10, 12 and 25 ns,
and the wide carrier 23.1621 GHz at 8 ns against 23.1620 GHz at 25 ns (output
deck of commit 28b87d3, hand runs). The longer window costs CPU time, so the
transient benches use ngspice's KLU solver, which gave the same output figures
to seven digits at slow_hot in 10.3 s against 19.0 s with the default solver.
