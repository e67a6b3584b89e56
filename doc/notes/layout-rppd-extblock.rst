Drawn rppd resistors were not devices
=====================================

The first drawn core, with RB1, RB2 and the buffer's base feed from Magic's
rppd generator, failed LVS (``signoff run`` on a scratch configuration,
``--only drc,lvs``): the layout held no rppd, and the base nodes B1, B2 and CN
each lacked one resistor end. DRC passed.

Cause
-----
Magic writes rppd without the EXTBlock layer (111/0), and the kit's device
recognition needs that layer over the body. The rsil generator is not
affected, so RE and RD extracted correctly.

Fix
---
Every rppd of the core level comes from the kit's KLayout PCell
(``layout/pcell.py``), written as its own GDS and read into Magic with
``gds readonly true``, which copies the cell unchanged into the written GDS.
Its heads carry Metal1 only, so the core script adds the Via1 onto them. The
same run then matched.
