TP and TN saw different wiring around the cross strips
======================================================

The drawn core is mirrored about its axis, but its extraction gave TP 2.80 fF
to VWIDE against 0.32 fF on TN, and differences of 0.5 to 1.3 fF to VDD, B1,
B2, CN, VTUNE and the gates of the wide pair.

Cause
-----
The two TopMetal1 strips that join the C1 top plates and CT bottom plates to
the line of the other side crossed the axis one above the other. TN's strip
ran along the divider row, TP's along the bottom edge of the wide pair, over
its rails and over VWIDE, which left the control strap of the wide pair on
Metal4 under that strip. VWIDE and VTUNE then ran to the range switch on the
TN side only.

Fix
---
Both strips now run along the row, TN's on the left and TP's on the right,
each to a jog beside the axis. A TopMetal2 bridge takes each to the line of
the other side, TP's at the bottom of the jogs and TN's at the top, and the
lines step back to 7.05 um from the axis beside the bridges. Apart from the
two bridges and their TopVia2, the strips are mirror images. VWIDE leaves the
control strap above the jogs, and the Metal4 runs of VWIDE and VTUNE each
have a mirror image on the TP side, so that both tank nets see the same
control lines.

The figures are the coupling capacitances of ``make extracted``, with the
nets of the TN side mirrored: each row compares TP to a net with TN to its
mirror image. Before is the layout of commit a606921, extracted against the
buffer schematic of commit e2a54d4 that it was drawn for; after is commit
dd63bfd.

==========================  ===============  ===============
Net, TP side (TN side)      Before TP, TN    After TP, TN
                            (fF)             (fF)
==========================  ===============  ===============
VSS                         18.57, 17.51     20.38, 20.20
VDD                         4.47, 3.44       4.06, 3.84
B2 (B1)                     2.33, 3.62       3.69, 3.62
B1 (B2)                     2.26, 3.06       2.32, 2.20
GP (GN) of the wide pair    3.06, 2.82       2.89, 2.90
VWIDE                       2.80, 0.32       1.63, 1.66
CN                          0.48, 1.30       0.95, 1.01
GN (GP) of the wide pair    1.74, 0.76       0.82, 0.83
VTUNE                       0.04, 0.56       0.54, 0.56
==========================  ===============  ===============

Every pair now agrees within 10 % or 0.1 fF, the other nets included, and TP
to TN went from 18.8 to 17.6 fF. The wide pair's control line takes about as
much from TP and TN together as before (3.3 against 3.1 fF), because the
VWIDE run now lies under both lines.
