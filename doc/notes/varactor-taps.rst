Varactor rows failed the nFET to tap spacing
============================================

The varactor rows were first drawn with Magic's sg13_lv_nmos generator with
its guard ring on and gate contacts at the top only, so that the sources and
drains could leave downwards on Metal2. Magic's DRC found every finger of that
device closer than 0.3 um to its own substrate ring (pSD.j).

Cause
-----
With the bottom gate contacts left out, the generator pulls its ring in by the
height of the missing contact row, and the ring ends up against the gate ends.
With contacts at both ends the ring is clean, but then the bottom gate pads
block the source and drain stubs. The generator also labels only some of the
source and drain contacts (the last one of a row has no label), so positions
read from its labels put stubs beside the contacts.

Fix
---
The rows are drawn without the generator's ring. Each row sits 0.6 um above its
own substrate tap strip, the last row also has one above it, and all strips
join a Metal1 strap to the VSS rail. The control bar on Metal2 runs over the
tap strip. Stub positions come from the first contact and the finger pitch,
not from the labels.
