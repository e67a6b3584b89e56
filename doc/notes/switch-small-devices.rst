Generator contacts on the range switch's small devices
======================================================

Two devices of the range switch fail Magic's DRC as the sg13_lv_nmos
generator draws them, before any wiring is added.

Cause
-----
The RANGE pull-down (XMPULL, 0.15 um wide and 10 um long) gets a gate contact
strip along the whole gate, whose Metal1 ends 0.13 um from the source and drain
pads (M1.b asks for 0.18 um). The inverter's nmos (XMINVN, 0.5 um wide) gets
Metal2 pads on its source, drain and gate that sit closer than 0.21 um (M2.b).
Neither goes away with the generator's coverage settings.

Fix
---
XMPULL is generated without gate contacts, and the layout procedure adds a
poly tab with one contact at the centre of the gate, far from both pads.
XMINVN is generated without source and drain vias. Its contacts are extended
on Metal1 beyond the diffusion, away from the gate, and get their vias there.
The range switch is then clean in Magic's DRC and in the kit's deck, and it
matches its schematic on its own.
