Drawn rppd resistors were not devices in LVS
============================================

The first drawn varactor pair passed the kit's DRC deck, but LVS found no
rppd in the layout and reported the gate and control nets of the pair merged
into unmatched nets.

Cause
-----
Magic writes PolyRes, SalBlock and HeatRes over an rppd body but no EXTBlock
(111/0), although its GDS output style has a rule for that layer. The kit's
LVS deck needs EXTBlock to recognise the resistor, so each rppd became a plain
poly wire.

Fix
---
Each drawing procedure writes a small GDS file beside its cell,
``NAME_extblock.gds``, holding one EXTBlock rectangle per resistor (the
resistor's poly grown by 0.18 um), reads it back with ``gds readonly true`` and
places it at the cell's origin. Magic then copies that structure into every GDS
that it writes later, including the level above. The file must stay in the
folder where the procedure ran until the last GDS is written. With it, the
wide and fine pairs match their schematics in ``signoff run --only drc,lvs``
on a configuration of the single cell.
