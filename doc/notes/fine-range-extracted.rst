Fine range below 24.125 GHz on the extracted core
==================================================

In the ``signoff run signoff/stork.toml`` of commit e404991, on the schematic
with estimated wire loads, the carrier was 23.71 GHz at typical (wide range,
VTUNE 0.6 V), and the fine range spanned 23.99 to 24.35 GHz. Once every row
ran on the extracted core, ``signoff sim signoff/stork.toml tuning --corner
tt`` gave the figures below (extracted, trims of the schematic).

=====================  ==========================
Figure                 Extracted, old trims
=====================  ==========================
wide, VTUNE 0.6 V      23.03 GHz
wide range             22.70 to 24.41 GHz, 7.26 %
fine range             23.18 to 23.45 GHz, 269 MHz
fine over wide gain    0.151
=====================  ==========================

The fine range missed 24.125 GHz by 670 MHz, and its width had fallen from
355 to 269 MHz.

Cause
-----
Two effects lower the tank frequency. The extracted wiring on TP and TN is
larger than the estimate it replaced, mostly because the 18.8 fF between TP
and TN counts twice for the differential mode, and each gate of the wide pair
carries 26 fF to VSS in series with its coupling capacitor. The table of the
note on the extracted tank holds these figures. The tank lines inside the
core also add inductance that Magic does not extract. Each line is 84 um of
TopMetal2, 19.7 to 38.6 um wide, with TP and TN 8.2 um apart over the upper
61 um. Grover's formulas for straight strips give about 33 pH of partial self
inductance and 9 pH of mutual inductance per side for the whole line. The
varactors, CT and the collectors tap off all along it, so two thirds of that
is counted: 22 pH per side with k = 0.27, or 32 pH of differential inductance,
which alone would lower the carrier by about 5 %. ``stork.spice`` holds the
estimate as ``lline_p`` and ``lline_n`` between the core's TP and TN and the
feed. The TopMetal1 cross strips to C1 and CT (3.2 um by about 37 um) are left
out, because in series with those capacitors they raise them by under 2 %.

The fine range also narrowed because the tank swing averages the varactor
C-V, and the swing rose with the lossless line inductance. At a common-mode
coupling of k = 0.4 the fine range fell to 247 MHz.

Fix
---
The tank inductor was lowered to 224 pH, so that with the feed and the line
the tank holds 284 pH. The common-mode resonance then fell to 20.3 GHz with
k = 0.1 (``tank_cm`` bench), so the tank coupling was raised to k = 0.3. The
varactor pairs were grown to restore the tuning ranges, CT was cut to keep the
wide band centred on 24.125 GHz, and VPARK was raised.

=======================  ==========================  =========================
Size                     Before                      After
=======================  ==========================  =========================
tank inductor ldiff, k   272 pH, 0.1                 224 pH, 0.3
wide varactor pair       162 um, 81 fingers, 26 um   186 um, 93 fingers, 27.9 um
fine varactor pair       28 um, 14 fingers, 12 um    36 um, 18 fingers, 13.6 um
CTA, CTB                 9.65 um                     9.2 um
RTOP, RBOT (2 um wide)   15.9 um, 20.7 um            14.0 um, 22.6 um
=======================  ==========================  =========================

The varactor sizes are the transistor width, its finger count and the side of
the coupling capacitor. CGP and CGN stay at 3 x 3 um. Their 14 fF is small
against the common-mode capacitance of about 370 fF per side that the
extracted core holds, so k is the effective trim.

The grown varactor pairs raise the top edge of the core from 96.1 to 98.0 um.
The lines are then about 2 um longer, which adds under 1 pH to the estimate,
so it was kept. The drawn core stays clean in DRC and matches in LVS
(``signoff run signoff/stork_core.toml --only drc,lvs``).

Result
------
From ``signoff sim signoff/stork.toml tuning --corner CORNER`` (extracted):

=====================  =================  =================  =================
Figure                 tt                 slow_cold          fast_hot
=====================  =================  =================  =================
wide range (GHz)       23.16 to 25.13     22.50 to 24.53     23.94 to 25.53
wide range             8.13 %             8.63 %             6.45 %
fine range (GHz)       23.959 to 24.304   23.505 to 23.857   24.502 to 24.784
fine range             345 MHz            352 MHz            282 MHz
fine over wide gain    0.168              0.178              0.166
=====================  =================  =================  =================

At tt the fine range holds 166 MHz below and 179 MHz above 24.125 GHz, and
the wide range covers 24.00 to 24.25 GHz with 0.84 GHz below and 0.88 GHz
above. The parked wide pair sits near 2.9 GHz/V at the new VPARK, so 10 mV of
divider error moves the fine range by about 30 MHz. The narrowest ranges are
at fast_hot, where the swing is largest. These runs came before the last trim
of the buffer degeneration (see the note on the wide-range output), which
does not load the tank: the vco bench gave 23.621 GHz at tt after it against
23.620 GHz before.

Redrawn core
------------
The buffer of nine rppd, the mirrored cross strips and the smaller core moved
the fine range up to 24.036 to 24.404 GHz at tt (``signoff sim
signoff/stork.toml output --corner tt`` on commit 2831964, extracted), which
held 24.125 GHz but left only 89 MHz below it against the 150 MHz margin. The
VPARK divider went from 14.0 and 22.6 um to 14.7 and 21.9 um of rppd, about
23 mV lower on the parked pair's 4.1 GHz/V, and the tuning bench at tt then
gave 23.952 to 24.317 GHz (commit e6650b7).
