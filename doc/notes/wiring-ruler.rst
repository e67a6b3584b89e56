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
the kit's sheet and cut resistances. The net of each path comes from
KLayout's own connectivity of the flattened layout, its terminals from the
instances that Magic names in the GDS. A terminal is one node: a MIM top or
bottom plate, a line's cross-section, the kit cell's emitter bar, or one
channel or one source and drain of a varactor, whose current shares the path
splits by weight. The network is extracted once at 27 C and solved at 85 C
and 27 C, each metal's elements scaled by its own coefficient, with SciPy's
sparse solver. The cuts of each array are lumped over 1 um tiles, which keeps
their parallel resistance and cuts the nodes of the varactor nets from about
13,000 to a few thousand (13 s for the core where each cut kept its own node
took 62 s and 2.4 GB).

On the layout of commit 536fd5c it gives 12.30 ohm for the path above (poly
heads and gate contacts included), 0.79 ohm for the TP bridge to C1 and
1.23 ohm for each base crossing, against 0.80 and 1.24 ohm found by hand in
the design review. ``tests/test_wiring.py`` holds it to strips, rows and
arrays of cuts, current shares and emitter halving of known resistance. The
tesselation follows the outline of each shape, so a change of outline that
leaves the path alone can move a figure by about 0.01 ohm, which is why the
budgets keep a margin.
