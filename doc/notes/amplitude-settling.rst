Amplitude still settling in the first window
============================================

A 20 ns hand run of the vco deck at typical (schematic) showed the tank swing 3.6 % above its final value in a window at
3 to 4 ns, which is about 0.3 dB of carrier power.

Cause
-----
The base bias settles through RB into the divider capacitance, and the
oscillation rectifies base current into it. With RB of 4 kohm this time
constant was about 3 ns.

Fix
---
RB was halved to 2 kohm, which is still a hundred times the divider impedance
at 12 GHz, and the window was moved to 5 to 6 ns. The swing in that window is
within 1.5 % of its value at 20 ns.
