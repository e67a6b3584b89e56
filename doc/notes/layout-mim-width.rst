The emitter bypass capacitor was drawn 30 um wide
=================================================

XCE of buffer_stage is a 40 x 40 um cap_cmim. The first layout with it drew a
30 x 30 um plate, and the cell came out 5 um narrower than planned.

Cause
-----
Magic's cap_cmim generator carries ``wmax`` and ``lmax`` of 30 um in its
defaults and clamps a larger width or length to them without an error.

Fix
---
``layout/stork_core.tcl`` passes ``wmax`` and ``lmax`` equal to the requested
size for XCE. LVS compares the plate area, so a clamp of this kind fails LVS
as well.
