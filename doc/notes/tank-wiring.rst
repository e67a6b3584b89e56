The tank lines of the drawn core were 207 um long
=================================================

The first drawn core stacked its blocks along the axis: the transistor row and
the buffer column at the bottom, the C2, C1 and CT rows above them, then the
fine and the wide varactor pair. TP and TN reached the collectors of Q1 and Q2
on two TopMetal2 spines, 10 um wide and about 207 um long (from the top edge
at y = 218.8 um down to the collector straps at y = 11.8 um). Magic extracts
no inductance, so every extracted netlist treated each spine as one node.

Cause
-----
At about 0.4 pH/um per side for the differential mode, such a spine adds some
80 pH per side to a tank half of about 150 pH. The height came from the
stacking: the buffer column (RD, RE, Q3 and RB, 54 um) sat under the divider
rows, and each varactor pair drew its coupling capacitors above its varactor
rows (47 and 40 um tall).

Fix
---
The floor plan now uses the metal levels twice over:

- The coupling capacitors of both varactor pairs lie over their own varactor
  rows. The wide pair is 61 x 33.2 um, the fine pair 36.9 x 23.3 um.
- Q3 sits in the transistor row between Q1 and Q2, its collector straight down
  to BUFC. RE and RD stand side by side above it, under the divider row.
- The divider row holds C2 at the axis and C1 outside it, right above the
  collectors. CTA, CTB and the trims sit beside the wide pair.
- XCE is drawn as two cap_cmim of 28.28 x 28.28 um, mirror images outside the
  divider row. LVS merges them into the single XCE of the schematic.
- The cross-coupled junctions (C1 top plate with CT bottom plate, TN on the
  left and TP on the right) are fed by two TopMetal1 strips, 3.2 um wide, which
  cross the axis above the divider row one over the other.

The top of the core is now 96.1 um above its bottom edge, and every tank
terminal hangs off the lines within 94 um of the entry. The figures below
were measured on the drawn layout (coordinates of the layout script) and
from ``signoff extract signoff/stork_core.toml stork_core`` (extracted, capacitance only).

Distances run from the top edge along the line to the first via onto the
device, down the line and then across it.

===========================================  ===========  ==========
Tap on TP (TN mirrored)                      Before (um)  After (um)
===========================================  ===========  ==========
Fine pair coupling capacitor                 61 to 73     7 to 18
Wide pair coupling capacitor                 5 to 30      26 to 51
CTA top plate, CGP                           131          43 to 61
Collector of Q1                              207          84
CTB bottom plate, through the cross strip    205          89
C1B top plate, through the cross strip       190          94
===========================================  ===========  ==========

The bounding box went from 148.6 x 218.3 um to 183.2 x 95.6 um.

================  ===========  ==========
Extracted wiring  Before (fF)  After (fF)
================  ===========  ==========
TP, TN to VSS     38.9, 38.1   19.5, 19.3
TP to TN          12.5         18.8
B1, B2 to VSS     14.3, 14.3   6.2, 6.3
CN to VSS         12.2         6.8
EN to VSS         8.0          7.6
BUFC to VSS       4.0          2.7
================  ===========  ==========

ESOURCE first crossed under the divider row on Metal4, which put 13.8 fF from
CN and 6.9 fF from each base onto it. On Metal2 these fall to 3.2 and 1.6 fF.

The ESOURCE path to XCE is still about 40 um per side (Metal2, 4 um wide), two
halves in parallel. The area next to Q3 on the capacitor levels is taken by C2
and C1, which must stay next to the collectors, so XCE could not move closer
without lengthening the tank lines again.

A size change needs no other edit: CTA/CTB at 11 um and CGP/CGN at 4.5 um, on a
scratch copy with a schematic changed to match, redrew clean in the kit's DRC
deck and matched in LVS, and so did C1 at 16.5 um with C2 at 18.5 um.

The tables above describe the drawing before the varactor pairs were grown on
the extracted core (see the note on the extracted fine range). The larger
pairs raised the top edge from 96.1 to 98.0 um, which lengthens each line by
about 2 um.
