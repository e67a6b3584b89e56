Start-up bias check read the core swing
=======================================

The first start-up runs failed every sample, with a varactor gate 160 mV away
from its operating point when the window opened.

Cause
-----
The check compared the first sample of the window with the operating point.
The varactor gates carry part of the tank swing, so one sample of them is an
instantaneous RF value, not a bias.

Fix
---
Each bias is read as its mean over the first core period of the window. The
largest error is now 3.2 mV at slow_cold, and a test covers a bias with 0.3 V of
swing on it.
