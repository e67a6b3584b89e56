The extracted core runs 650 MHz lower
=====================================

With the estimated wire loads removed and the drawn core extracted, the vco
bench (wide range, VTUNE 0.6 V, ``signoff run signoff/stork_core.toml``) gave
23.06 GHz at tt against 23.71 GHz on the schematic with the estimated loads.
The carrier was -6.0 dBm at tt, -6.3 dBm at slow_cold and -5.9 dBm at
fast_hot, extracted. These figures come from the first drawing, whose tank
lines were 207 um long.

Cause
-----
The extracted wiring capacitance is larger than the estimate on the tank
nodes. The table gives the estimate and the extraction of the first drawing
and of the present one (``signoff extract signoff/stork_core.toml stork_core``,
capacitance only), whose floor plan the note on the tank wiring describes.

==================  =============  ======================  ======================
Node                Estimate (fF)  First drawing (fF)      Present drawing (fF)
==================  =============  ======================  ======================
TP, TN to VSS       30             38.9, 38.1              18.5, 17.4
TP to TN            none           12.5                    18.8
B1, B2 to VSS       8              14.3                    5.9, 5.9
CN to VSS           12             12.2                    5.7
EN to VSS           15             8.0                     7.6
BUFC to VSS         10             4.0                     2.7
wide pair gates     none           23.5                    26.1, 25.8
fine pair gates     none           not read                8.3, 8.3
==================  =============  ======================  ======================

The capacitance between TP and TN counts twice for the differential mode. The
gate nodes of the varactor pairs lie in series with their coupling
capacitors. The shorter lines also add inductance that no extraction sees,
which ``stork.spice`` now estimates.

Fix
---
The tank inductor, the common-mode coupling, both varactor pairs, CT and VPARK
were set again on the extracted core, with the line inductance in place. The
note on the fine range on the extracted core gives the sizes and the tuning
figures. With them ``signoff sim signoff/stork.toml vco --corner CORNER``
gives 23.62 GHz and -3.8 dBm at tt, -4.6 dBm at slow_cold and -4.1 dBm at
fast_hot (extracted).
