Wide-range output low at slow, cold
===================================

With the common mode trimmed, the wide range still gave -11.0 dBm at
slow_cold and VTUNE 0.2 V, while fast_hot reached a peak VCE of 1.456 V at
VTUNE 1.0 V. The output spans about 7 dB over corners and VTUNE, against a
window of about 5.5 dB between the -10 dBm row and the 1.5 V VCE row.

Cause
-----
The carrier grows faster than the tank swing, and the swing is smallest at
slow_cold at the bottom of the wide range, where the series-loss tank has its
lowest parallel resistance and the wide varactor sits flat in inversion. The
output rises by 1.6 dB between VTUNE 0.4 and 0.5 V at slow_cold for a 1.4 %
change of frequency, as the varactor enters its C-V step. The buffer gain was
also 2.4 dB higher at fast_hot than at slow_cold, because the rppd resistor
mirror spanned 2.06 to 1.

Attempts
--------
Each was run with ``signoff sim signoff/stork.toml output`` at slow_cold and
fast_hot.

1. Load inductor of 420, 500, 700 and 800 pH: the response moved by the same
   amount at every VTUNE point, so the L-match cannot tilt it. 500 pH was kept.
2. Tank coupling k of 0.1 down to -0.1, then grounded MIMs on TP and TN: the
   low end gained about 2 dB. The grounded MIMs were kept, k stayed 0.05.
3. Q3 with four emitters: -1.6 dB at slow_cold. Discarded.
4. Collector load lowered to about 90 ohm with RE lowered: -10.5 dBm at
   slow_cold but VCE 1.477 V at fast_hot. The lower load was kept.
5. C1 raised from 14 to 15 um, RE set to 13 ohm and the bias resistor made of
   rsil, whose temperature rise cancels its corner spread (buffer current
   spread 1.81 to 1): -9.5 dBm at slow_cold and 1.461 V at fast_hot.

With the supply wiring, the decoupling and the estimated loop and feed
inductance in place (see the note on the supply feed), the wide range gave
-8.72 dBm at slow_cold and VTUNE 0.2 V, and the peak VCE reached 1.466 V at
fast_hot and VTUNE 1.0 V. Each attempt below was run with
``signoff sim signoff/stork.toml output --samples 0`` at slow_cold, VTUNE 0.2 V
and at fast_hot, VTUNE 1.0 V (schematic).

6. Emitter resistor of Q3 split into 10 ohm of RF degeneration (RE, 9 x 1 x 12 um
   rsil) and 13 ohm for DC only (RD, 9 x 1 x 16 um) bypassed by a 2.4 pF
   cap_cmim (CE). The DC emitter voltage rises and the emitter no longer swings
   down, so the peak VCE falls while the gain rises. The bias branch follows
   with RE of 29 um and RT of 54.5 um. Result: -8.03 dBm at slow_cold and
   1.435 V at fast_hot. Kept.

Result
------
In hand runs of ``signoff sim signoff/stork.toml output`` at every corner at
commit 814cd63 (schematic) the lowest output is -8.02 dBm (wide range,
slow_cold, VTUNE 0.2 V), 2 dB above the row and 0.5 dB above the -8.5 dBm margin. The peak VCE
is 1.434 V at fast_hot and VTUNE 1.0 V, 66 mV inside the row and 6 mV inside
the 1.44 V margin. The core pair still saturates at fast_hot (lowest VCE
0.145 V, forward base-collector voltage 0.70 V), which the note on core
saturation covers.

On the extracted core
---------------------
With the core drawn and extracted, the tank line inductance estimated, the
varactor pairs grown and the tank coupling raised to k = 0.3 (see the note on
the fine range on the extracted core), the carrier at the common node rose and
the output spread grew. Each step below was run with
``signoff sim signoff/stork.toml output --samples 0`` at slow_cold, VTUNE
0.2 V and at fast_hot, VTUNE 1.0 V (extracted). The peak VCE is that of Q3.

=============================================  =================  ================
Step                                           Wide, slow_cold    Peak VCE, fast_hot
=============================================  =================  ================
k = 0.3, RD 16 um, RE 12 um                    -7.39 dBm          1.473 V
RD 20 um, bias RE 33 um                        -7.49 dBm          1.455 V
RD 22.5 um, RE 12.6 um, bias RE 36.3 um        -7.69 dBm          1.438 V
RE 14 um, bias RE 37.8 um                      -8.00 dBm          1.432 V
=============================================  =================  ================

The longer RD lifts the emitter of Q3 by about 20 mV at no cost in gain, and
the longer RE takes 0.2 dB of gain. The third step ran before VPARK was
raised. With the fine range moved up by 190 MHz, the whole output run at
fast_hot gave 1.447 V in the fine range at VTUNE 1.0 V, so RE was lengthened
once more. RD stops at 22.5 um because a longer
column would push the wide varactor pair up and lengthen the tank lines. The
bias branch keeps the same I*R as RE and RD of Q3.


In hand runs of ``signoff sim signoff/stork.toml output --corner CORNER`` at
commit 3299320 (extracted, every corner, the mismatch samples included) the
lowest output was -8.00 dBm (wide range, slow_cold, VTUNE 0.2 V), 0.5 dB
inside the -8.5 dBm margin. The peak VCE was 1.432 V at fast_hot and VTUNE
1.0 V, 8 mV inside the 1.44 V margin. With the buffer and the lossy tank of
the design review's section Output over the five corners, the clean-clone run
of commit e311587 gives at worst -7.58 dBm (wide range, slow_hot, VTUNE
0.2 V) and a peak VCE of 1.198 V (fast_hot, VTUNE 0.9 V).
