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
``signoff run signoff/stork.toml`` of commit e404991 (schematic) the
``tank_cm`` bench reads
69.8 ohm per side at 24.1 GHz with the resonance at 23.0 GHz at typical, and
the vco bench gives 64.5 mV of carrier at CN.

On the extracted core
---------------------
The extracted core holds more common-mode capacitance than the estimate,
about 0.37 pF per side judged from the resonance, mostly the junctions of the
varactor control nodes and the wiring of their gates. With the tank line
inductance in place and the tank inductor at 224 pH, k = 0.1 put the
common-mode resonance at 19.7 GHz. The coupling is now the trim, because
CGP and CGN (3 x 3 um) hold only 14 fF each. The ``tank_cm`` bench at tt gave
(extracted, final varactor pairs):

=====  ======================  =========================
k      Resonance (GHz)         Lowest, 22.5 to 25.9 GHz
=====  ======================  =========================
0.1    19.65                   33.6 ohm
0.2    20.8                    37.9 ohm
0.3    21.9                    43.0 ohm
0.4    23.05                   48.1 ohm
=====  ======================  =========================

A larger k also raises the tank swing and compresses the tuning. With the
first varactor pairs at tt, k = 0.4 against k = 0.1 raised the swing from 0.39
to 0.47 V per side and the output by 1.7 dB, but cut the wide range from 7.0
to 6.6 % and the fine range from 272 to 247 MHz. k = 0.3 was kept. The
impedance target of 60 ohm per side over the whole band is missed at every
k, because the smaller common-mode inductance that resonates against the
larger capacitance sees the same series loss, so the peak falls from about 84
to 62 ohm as the resonance rises. Hand runs of
``signoff sim signoff/stork.toml tank_cm --corner CORNER`` at commit fc86b71
(extracted) gave a lowest impedance over the band of 42.9 ohm at tt, 41.2 ohm
at slow_cold and 46.3 ohm at fast_hot, with the resonance at 21.9, 21.75 and
22.2 GHz. In the clean-clone run of commit e311587 the lowest impedance is
43.4 ohm per side, at slow_cold.
