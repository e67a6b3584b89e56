Tank common mode resonated far above the carrier
=================================================

A hand-written prototype of the core with a tank coupling of k = 0.6, the value
of the STORK architecture (its opening section),
gave 9 mV of carrier at CN and -22 dBm at RFOUT. In the full circuit at typical,
k = 0.3 still gave only 25 mV at CN and -13.8 dBm.

Cause
-----
The architecture chose k = 0.6 so that the common-mode inductance is a quarter of the
differential one, which puts the common mode at twice the core frequency only
when both modes see the same capacitance. In STORK most of the tank capacitance
loads the differential mode alone: the varactor control nodes float at RF, and
the fixed tank capacitor CT sits between TP and TN. The common mode therefore
sees about a quarter of the differential capacitance, and at k = 0.6 it
resonated above 40 GHz. An AC run of the prototype gave 7 ohm per side at
24.1 GHz.

Fix
---
The coupling was lowered to k = 0.05, the figure of a single-turn centre-tapped
loop, whose two halves are only weakly coupled. Two 69 fF MIMs from TP and TN to
ground (CGP, CGN in ``core_pair``) trim the common-mode resonance down towards
the carrier, with CT made smaller to keep the differential capacitance. In the
last ``signoff run signoff/stork.toml`` (schematic) the ``tank_cm`` bench reads
69.8 ohm per side at 24.1 GHz with the resonance at 23.0 GHz at typical, and
the vco bench gives 64.5 mV of carrier at CN.
