Core pair saturated at fast, hot
================================

With a 4 mA tail the tank swing was 0.56 to 0.62 V per side at fast_hot. The
output bench gave a lowest collector-emitter voltage of 0.15 to 0.18 V for Q1
and Q2, with the base-collector junction forward by 0.72 to 0.77 V, far past
the 0.3 V and 0.5 V of the budget.

Fix
---
Two of the eight output units of ``tail_mirror`` were removed, which gives a
1:30 mirror and a 3 mA tail. In the ``signoff run signoff/stork.toml`` of
commit e404991 (schematic) the swing was 0.38 V per side at typical. At
fast_hot and VTUNE 1.0 V, where the swing is largest, the lowest VCE was still
0.20 V and the forward base-collector voltage 0.64 V, because the base drive
was later raised for the output at slow_cold (see the note on the wide-range
output), so the review rows stay open.

Attempts with the supply feed in place
--------------------------------------
With the decoupling, the supply wiring and the loop and feed estimates in
place, the tank swing at fast_hot and VTUNE 1.0 V rose to 0.50 V per side,
because the feed adds inductance without loss. The output bench gave a lowest
VCE of 0.145 V and a forward base-collector voltage of 0.70 V there. Each
attempt was run with ``signoff sim signoff/stork.toml output --samples 0`` at
fast_hot, VTUNE 1.0 V and at slow_cold, VTUNE 0.2 V (schematic).

1. C2 raised from 17 to 22.9 um, which lowers the divider ratio from about 0.40
   to 0.28, with CT at 8.95 um and the tail units cut from 100 to 83 um (2.5 mA).
   At fast_hot the budget was met (VCE 0.329 V, 0.488 V forward), but the
   wide-range output at slow_cold fell to -16.2 dBm with 18.6 mV at CN, because
   the second harmonic at the collectors comes from the base drive.
   Discarded.
2. Tail units of 83 um alone: 0.247 V and 0.580 V at fast_hot, and -10.8 dBm at
   slow_cold, which misses the output row. Discarded.

Both review rows stay missed. A swing that meets them at fast_hot leaves too
little carrier at slow_cold, because the swing grows by 1.37 times from
slow_cold at VTUNE 0.2 V to fast_hot at VTUNE 1.0 V while the tail current is
fixed by IREF. A tail current that falls with temperature, or a tank loss that
rises with it, would be the next step.

Attempt on the extracted core
-----------------------------
With the core drawn and extracted, the tank line inductance estimated, the
tank coupling at k = 0.3 and the tank re-tuned (see the note on the fine range
on the extracted core), ``signoff sim signoff/stork.toml output --samples 0``
gave a lowest VCE of 0.137 V and a forward base-collector voltage of 0.698 V at
fast_hot and VTUNE 1.0 V, with a tank swing of 0.49 V per side. The wide range
gave -7.69 dBm at slow_cold and VTUNE 0.2 V (extracted).

3. Tail units of 80 um (2.4 mA), extracted. At fast_hot and VTUNE 1.0 V the
   swing fell to 0.39 V, the lowest VCE rose to 0.254 V and the forward
   base-collector voltage fell to 0.559 V, both still outside the budget. The
   wide range at slow_cold and VTUNE 0.2 V fell to -9.76 dBm, which leaves
   0.24 dB on the output row and misses its -8.5 dBm margin. The mirror would
   also leave the 1:30 ratio that the tail error row checks. Discarded.

Three attempts now show the review rows out of reach with a fixed tail current
and this tank. The tank loss is a fixed series resistance, so the parallel
resistance grows with the square of the frequency, by about 1.28 times from
the bottom of the band at slow_cold to its top at fast_hot, and the swing
follows it. The rows stay printed as missed. In hand runs of
``signoff sim signoff/stork.toml output --corner fast_hot`` at commit 3299320
(extracted) the lowest VCE of Q1 and Q2 was 0.137 V and the forward
base-collector voltage 0.698 V, both at VTUNE 1.0 V. With the buffer and the
lossy tank of the design review's section Output over the five corners, the
clean-clone run of commit e311587 gives 0.198 V at fast_hot and 0.663 V at
fast_cold, both at VTUNE 1.0 V.
