Drawn rppd resistors were not devices in LVS
============================================

The first drawn varactor pair and the first drawn core both passed the kit's
DRC deck, but LVS found no rppd in the layout (``signoff run --only drc,lvs``
on a configuration of the single cell). The gate and control nets of the
pair, and the base nodes B1, B2 and CN of the core, each lacked a resistor end.

Cause
-----
Magic writes PolyRes, SalBlock and HeatRes over an rppd body but no EXTBlock
(111/0), although its GDS output style has a rule for that layer. The kit's
LVS deck needs EXTBlock to recognise the resistor, so each rppd became a plain
poly wire. The rsil generator is not affected, so RE and RD extracted
correctly.

Fix
---
The two levels were mended in two ways, and both stand.

In the tuning cells, each drawing procedure writes a small GDS file beside
its cell, ``NAME_extblock.gds``, holding one EXTBlock rectangle per resistor
(the resistor's poly grown by 0.18 um), reads it back with
``gds readonly true`` and places it at the cell's origin. Magic then copies
that structure into every GDS that it writes later, including the level
above. The file must stay in the folder where the procedure ran until the
last GDS is written.

At the core level, RB1, RB2 and the buffer's base feed are the kit's KLayout
PCell (``layout/pcell.py``), written as its own GDS and read into Magic with
``gds readonly true``. Its heads carry Metal1 only, so the core script adds
the Via1 onto them.

With both, the pairs, the switch and the whole core match their schematics.
