Initial condition across the tank
=================================

The first benches set ``.ic v(xdut.tp)=1.3 v(xdut.tn)=1.1``. The operating point
then forced 0.2 V across the 1.5 ohm loss of the tank inductor, so the transient
started with about 0.2 A in the inductor and a supply current of 0.12 A.

Moving the kick to the bases did not help. The forced base voltages are a
consistent DC state, so after release they only relax through RB, and the
oscillation needed more than 10 ns to grow.

Fix
---
The kick is now 56 mV across the tank, which is the peak inductor current of
the settled oscillation (about 37 mA) times the tank's series loss. The state
at t = 0 is then close to the limit cycle, and the amplitude is within 1.5 % of
its final value at 5 ns, where the 1 ns window opens.
