Magic's resistance extraction lumped the varactor gate path
===========================================================

The wiring bench measures the series resistance of the drawn core's RF
paths on its GDS. It was first built on Magic's resistance extraction of the
flattened core (``extract do resistance``, ``extresist all``, ``ext2spice
extresist on``), with the resistor network of each net solved between the
device terminals.

Cause
-----
On the layout of commit 536fd5c that network gave 0.205 ohm from the bottom
plate of the wide pair's TP coupling capacitor to its 93 gates. The drawn
path is one stack of four cuts a level from Via2 to Via4 and about 30 um of
0.5 um Metal2, at least 12 ohm by hand from the kit's rules. With the stack's
Via4 erased the plate and the gates became two nets, so the stack is the only
connection, and Magic's network held it as a few milliohm between the plate's
nodes and one node of the gate bars. On a test cell of two 8 um MIM bottom
plates joined by two such stacks and 39.5 um of the same Metal2, Magic gave
20.39 ohm against 20.45 ohm by hand, so the error comes with the gate net's
many device terminals and is not a scale error that could be corrected.

Fix
---
``benches/wiring.py`` reads the GDS that ``make layout`` writes and extracts
each net with KLayout's resistance extractor (the ``klayout.pex`` module of
KLayout 0.30, tesselated conductors, every cut an element of its own), with
the kit's sheet and cut resistances and the metals at 85 C. The net of each
path comes from KLayout's own connectivity of the flattened layout, its
terminals from the instances that Magic names in the GDS. On the same layout
it gives 12.26 ohm for that path, poly heads and gate contacts included, and
0.79 ohm for the TP bridge to C1, 1.23 ohm for the base crossing and 1.44 ohm
from each emitter to the axis, against 0.80, 1.24 and 1.55 ohm found by hand
from the drawn geometry in the design review. ``tests/test_wiring.py`` holds
it to strips, cut rows and current shares of known resistance.
