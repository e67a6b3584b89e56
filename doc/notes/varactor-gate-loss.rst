Faster gate resistors to VDD cost 1.2 dB of output
==================================================

With the faster control and VPARK paths of the note on the varactor bias
settling, wide gate resistors of 0.5 x 1.5 um and 0.5 x 1.2 um to VDD brought
the fine carrier within 0.68 and 0.38 MHz of its settled value from 8 ns at
slow_cold, VTUNE 0.6 V. The output at slow_hot, VTUNE 0.2 V, then fell from
-7.69 to -8.92 and -9.24 dBm in the wide range and from -5.12 to -6.23 and
-6.59 dBm in the fine range, below the -8.5 dBm that the output is kept above.
Both figures come from hand runs of the tuning and output decks on the
extracted core of commit 7a57897 with the sizes changed in its netlist, the
fine gate resistors at 0.5 x 8 um.

Cause
-----
A gate resistor R to VDD carries the gate's whole swing, the tank swing times
Cc / (Cc + Cv), and loads the tank like R ((Cc + Cv) / Cc)^2 across it. Its
time constant is R (Cc + Cv), so for a given settling time the load is set by
the capacitors alone. The carrier falls with about the 2.5th power of the tank
swing, and 5.5 % less swing cost 1.2 dB.

Fix
---
Each gate resistor now joins its gate to its own tank side, across the
coupling capacitor. The gate's mean still equals the tank's, which is VDD less
the centre-tap drop of 1 to 2 mV, and the oxide still sees only the varactor's
share of the swing. The resistor carries that share alone, the tank swing
times Cv / (Cc + Cv), and loads the tank like R ((Cc + Cv) / Cv)^2. With the
same R, small-signal at 12.06 GHz over the five corners, that is 2.0 to 2.6
times less than to VDD where the varactor is largest (VC 0 to 0.2 V) and 20 to
51 times less where it is smallest (VC 1.0 to 1.2 V), with the same time
constant (decks of the review of the faster biases; an earlier version of this
note estimated 3 and 20 times). This changes the bias
topology of varactor_pair, whose VDD port now connects to nothing inside the
cell.

With 0.5 x 1 um (0.65 kohm) across each wide coupling capacitor and 0.5 x 6 um
across each fine one, the same hand runs gave -7.42 dBm in the wide range and
-4.43 dBm in the fine range at slow_hot, VTUNE 0.2 V, with the fine carrier
within 0.1 MHz of its settled value from 8 ns at slow_cold. The drawn core of
commit 6d71a2c gives the figures below, against those of commit 7a57897
(``signoff sim signoff/stork.toml output --at vtune=0.2,0.6,1.0``, power at
tt and noise at each corner, extracted). Output and stress are the worst of
the three VTUNE points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output, wide
     - Output, fine
     - Peak VCE
     - Varactor oxide
     - Phase noise at 1 MHz
   * - tt
     - -2.63 / -2.62 dBm
     - -0.80 / -0.36 dBm
     - 1.224 / 1.251 V
     - 1.483 / 1.502 V
     - -99.78 / -100.04 dBc/Hz
   * - slow_cold
     - -5.49 / -5.35 dBm
     - -3.01 / -2.43 dBm
     - 1.187 / 1.211 V
     - 1.411 / 1.424 V
     - -99.36 / -99.74 dBc/Hz
   * - fast_hot
     - -2.17 / -2.29 dBm
     - -1.21 / -0.99 dBm
     - 1.171 / 1.194 V
     - 1.548 / 1.564 V
     - -100.08 / -100.22 dBc/Hz
   * - slow_hot
     - -7.69 / -7.47 dBm
     - -5.12 / -4.43 dBm
     - 1.113 / 1.136 V
     - 1.404 / 1.420 V
     - -99.00 / -99.38 dBc/Hz
   * - fast_cold
     - -0.99 / -1.10 dBm
     - -0.02 / +0.15 dBm
     - 1.256 / 1.281 V
     - 1.555 / 1.574 V
     - -100.32 / -100.45 dBc/Hz

Over VTUNE 0.2 to 1.0 V in 0.1 V steps the peak VCE is 1.221 V at fast_hot
(VTUNE 0.9 V) and 1.291 V at fast_cold (VTUNE 0.8 V), against 1.190 and
1.267 V before. Total power at tt is 26.50 mW against 26.14 mW, most of the
difference in the VPARK divider. The larger swing deepens the core pair's
saturation at the fast corners, whose review rows were already missed: the
lowest VCE of Q1 and Q2 is 0.170 V at fast_hot, VTUNE 1.0 V (0.204 V before),
and the highest forward base-collector voltage 0.702 V at fast_cold, VTUNE
1.0 V (0.655 V before).
