The redrawn core moved the tank's common mode and the fine range
================================================================

With the buffer drawn as two cells of eight emitters, two stretch rows that
had held were missed in the clean-clone run of commit 678baaf: the tank's
common-mode resonance fell to 21.6 GHz at slow_cold (22.25 GHz in the run of
commit ac35832) against at least 21.7 GHz, and the top of the fine range at
tt fell to 24.273 GHz (24.306 GHz before) against the margin target of
24.275 GHz.

Cause
-----
The second cell and its wiring load CN with more capacitance (CN to VSS
23.7 fF against 18.0 fF, EMITTER to CN 18.2 fF against 5.5 fF in ``make
extracted``, and twice Q3's base-emitter capacitance), and the base dividers
carry it onto the tank's common mode. Q1 and Q2 moved out by 9.8 um, so the
lowest piece of each tank line is 9.8 um wide instead of 19.7 um, and its
estimate in ``spice/stork.spice`` grew from 22 to 23.5 pH with k 0.27 to
0.25, 3 pH more in the differential tank, which lowers the carrier by about
0.5 %.

Fix
---
None in the core. The binding rows hold: the fine range still contains
24.125 GHz at tt (23.895 to 24.273 GHz), and the rows of the output and the
start-up hold with the lower common-mode resonance. The band trim, which
redraws VPARK, is the place to centre the fine range, and both misses stand
on the pending list.
