Tail mirror lost current at 0.18 V
==================================

A plain NMOS mirror at L = 0.5 um measured 12 to 18 % below its ratio at
VDS = 0.18 V on every corner. The reference device runs at a VDS of 0.3 to
0.45 V, and the output loses about 40 mV/V to drain-induced barrier lowering
across that difference.

A wide shift device alone (MS, sources its drain into the reference drain)
moved the reference drain by only 0.05 to 0.13 V, because it runs in weak
inversion.

Fix
---
The reference drain is held near the output's VDS by the shift device MS and
a 0.8 kohm rppd (RS) in the IREF path. Both VGS values track over the corners,
and the rppd drop makes up the rest. The ``tail_dc`` bench gives at most 1.6 %
error for IREF of 90 to 110 uA at both extreme corners.
