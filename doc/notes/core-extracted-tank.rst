The extracted core runs 650 MHz lower
=====================================

With the estimated wire loads removed and the drawn core extracted, the vco
bench (wide range, VTUNE 0.6 V, ``signoff run signoff/stork_core.toml``) gives
23.06 GHz at tt against 23.71 GHz on the schematic with the estimated loads.
The carrier is -6.0 dBm at tt, -6.3 dBm at slow_cold and -5.9 dBm at fast_hot, extracted.

Cause
-----
The extracted wiring capacitance is larger than the estimate on the tank and
base nodes.

========  ==============  ==========================
Node      Estimate (fF)   Extracted to VSS (fF)
========  ==============  ==========================
TP, TN    30              38.9 and 38.1, and 12.5 between TP and TN
B1, B2    8               14.3
CN        12              12.2
EN        15              8.0
BUFC      10              4.0
========  ==============  ==========================

The TP and TN figures hold the topmetal2 lines from the top edge down past
both varactor pairs to the collectors, and the bottom plates of CTA and CTB.
The varactor pairs add wiring of their own on their gate nodes (23.5 fF from
each gate of the wide pair to VSS), which lies in series with the coupling
capacitors.

Fix
---
None in the layout yet. The trims, the tank capacitors and VPARK must be set
again on the extracted core before the tuning rows are judged on it.
