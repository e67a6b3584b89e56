Output spread over five corners
===============================

At slow_hot (ss, 1.14 V, 85 C) the extracted core gave -11.07 dBm in the wide
range at VTUNE 0.2 V, and at fast_cold (ff, 1.26 V, -20 C) Q3 reached a peak
VCE of 1.62 V. With the tank line, feed and centre-tap loss added to
``spice/stork.spice`` the output spanned -14.2 to -1.3 dBm over the five
corners and VTUNE 0.2 and 1.0 V, and the tank swing fell to 0.28 V per side at
the slow corners.

Cause
-----
The buffer gain from CN to the collector followed RL / (RE + VT/IC). Its
13 ohm of rsil rose by 18 % at 85 C and fell by 15 % at -20 C, and its 3 to
7 mA from the rsil resistor mirror made VT/IC as large as RE at the slow
corners, so the gain ran from 2.6 (slow_hot) to 5.7 (fast_cold). The CN
carrier spread 6.9 dB more with the lossy tank.

Attempts
--------
Each was run on the extracted core of commit 28b87d3 with the buffer values
substituted into its netlist, the lossy tank in place, and the output deck of
that commit (the third attempt also with the settled windows of the present
output deck), at the corners named. The scripts are not part of the project.

1. RT of rppd, RE of 2.8 ohm rppd with the 18 ohm emitter lift kept, and an
   ideal 20 ohm load feed: -9.5 dBm at slow_hot and +1.6 dBm at fast_cold
   (11.1 dB), peak VCE 1.51 V at fast_cold.
2. The emitter lift removed and a 40 ohm load feed: Q3 ran 10 to 22 mA and
   the fast_hot output fell to -10.3 dBm at VTUNE 0.2 V, because the
   transit frequency falls past its peak at high current and hot.
3. The bias emitter resistor of rppd at 225 ohm with feeds of 25 to 36 ohm:
   with 30 ohm the output ran -8.1 to -0.7 dBm over the five corners and both
   VTUNE ends (7.5 dB) with Q3 down to 0.28 V at fast_cold, with 36 ohm 7.1 dB
   and 0.26 V, and with 25 ohm 7.7 dB and 0.30 V. Bias emitter resistors of
   190 to 250 ohm of rsil, RT of rhigh, a tank coupling of 0.25 or 0.35 and
   10 % more tail current each left the slow_hot output within 0.5 dB of
   -8.1 dBm, except the tail current (+1.2 dB), which took the core pair's
   lowest VCE from 0.26 to 0.20 V at fast_cold.

Fix
---
The third attempt was built with the 25 ohm feed, which keeps Q3 out of
saturation: RE of nine 8 x 0.5 um rppd segments, RD and CE removed, the
mirror's RT and emitter resistor of rppd, and the load fed through 25 ohm of
rppd. Q3 runs near the peak of its transit frequency, where
its 24 GHz gain changes little with current, and its input capacitance loads
CN most at the corners where the core carrier is strongest. The spread stays
above the 6 dB that the architecture aims at, because the CN carrier alone
spans 6.9 dB with the lossy tank.
