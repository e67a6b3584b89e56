Fine-range carrier drifted for tens of nanoseconds
==================================================

Started from its operating point in the fine range, the extracted core of
commit 7a57897 read its carrier 15.1 MHz above its settled value in the
nanosecond from 8 ns at slow_cold (VTUNE 0.6 V), and still 0.8 MHz above it at
20 ns. Every fine-range transient therefore waited until 20 ns. The wide range
read 33 MHz high in its window from 6 ns at slow_cold, VTUNE 0.6 V.

Cause
-----
The varactor charge is not linear in its voltage, so the growing oscillation
moves charge onto the floating bias nodes of both pairs. The parked pair's
control node rose by about 35 mV and one of its gates fell by as much, and
both relaxed with 3 to 4 ns. The control node, about 1.5 pF with the varactors in
series with their coupling capacitors, returned to VPARK through the 0.8 kohm
control resistor, about 0.5 kohm of transmission gate at slow_cold, the
0.3 kohm filter resistor and the divider's 1.2 kohm. Each gate returned to VDD
through 1.7 kohm against about 1.7 pF, and the fine pair's gates through
8.3 kohm with about 3 ns. Near the park point the carrier moves by about
4 GHz/V of gate-to-control voltage. In the wide range the control node settles
through VTUNE's 1 kohm source, the transmission gate and the control resistor.

Fix
---
Every bias path is now three to four times faster. The gate resistors are moved
across the coupling capacitors, because a gate resistor fast enough to VDD
costs too much output (see the note on the varactor gate loss), and the VPARK
path is sized for the start-up bias check (see the note on the parked control
node at start-up).

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
   * - wide gate resistors XRGP, XRGN
     - 0.5 x 3 um to VDD, 1.66 kohm
     - 0.5 x 1 um across the coupling capacitor, 0.65 kohm
   * - fine gate resistors
     - 0.5 x 16 um to VDD, 8.3 kohm
     - 0.5 x 6 um across the coupling capacitor, 3.2 kohm
   * - wide control resistor XRC
     - 0.5 x 1.3 um, 0.80 kohm
     - 1 x 0.5 um, 0.20 kohm
   * - fine control resistor
     - 0.5 x 15 um, 7.8 kohm
     - 1 x 4.4 um, 1.2 kohm
   * - transmission gates of range_switch
     - 24 um, 490 ohm at slow_cold
     - 48 um in 4 um fingers, 307 ohm at VPARK and 776 ohm at 0.6 V, slow_cold
   * - VPARK divider XRTOP, XRBOT
     - 2 x 14.7 and 2 x 21.9 um, 4.8 kohm, 0.25 mA
     - 2 x 6.38 and 2 x 10.02 um, 2.19 kohm, 0.55 mA
   * - VPARK filter XRFILT, XCFILT
     - 2 x 2.1 um, 18 x 18 um
     - 2 x 0.5 um, 18 x 18 um

The VPARK ratio was trimmed again for the drawn core, because the gates now
sit 1 to 2 mV below VDD, the larger swing moves the varactors' mean
capacitance and the layout moved. VPARK is 0.729 V at tt.

.. list-table:: Tuning bench, ``signoff sim signoff/stork.toml tuning``, extracted, commit 7a57897 / commit 6d71a2c
   :header-rows: 1

   * - Corner
     - Wide range
     - Fine range
     - Fine over wide gain
     - Fine range spans
   * - tt
     - 8.567 / 8.438 %
     - 358.8 / 359.5 MHz
     - 0.168 / 0.170
     - 23.917 to 24.276 / 23.945 to 24.305 GHz
   * - slow_cold
     - 8.620 / 8.632 %
     - 352.7 / 353.1 MHz
     - 0.173 / 0.172
     - 23.496 to 23.849 / 23.511 to 23.864 GHz
   * - fast_hot
     - 7.046 / 6.923 %
     - 306.1 / 309.4 MHz
     - 0.166 / 0.171
     - 24.443 to 24.749 / 24.472 to 24.781 GHz
   * - slow_hot
     - 8.387 / 8.361 %
     - 339.0 / 340.2 MHz
     - 0.169 / 0.170
     - 23.349 to 23.688 / 23.370 to 23.710 GHz
   * - fast_cold
     - 7.912 / 7.752 %
     - 347.4 / 348.8 MHz
     - 0.168 / 0.172
     - 24.567 to 24.914 / 24.599 to 24.948 GHz

At tt the fine range now reaches 30.0 MHz past both 150 MHz targets around
24.125 GHz, where it reached 58.3 MHz below and 0.6 MHz above. The wide range
spans 23.140 to 25.178 GHz at tt. It lost 0.12 % at fast_hot, because the
larger swing raises the varactors' mean capacitance most where they are
smallest (VTUNE 1.0 V read 25.631 against 25.688 GHz).

The table gives the largest carrier error against the carrier of 25 to 30 ns
(fine range, VTUNE 0.2, 0.6 and 1.0 V) or of 20 to 25 ns (wide range, VTUNE
0.6 and 0.7 V) in 1 ns windows from 6 and 8 ns. The figures come from hand
runs of the tuning deck, one point a run, on the extracted core of commit
7a57897 (before) and commit 6d71a2c (after).

.. list-table::
   :header-rows: 1

   * - Corner
     - Fine, 6 ns
     - Fine, 8 ns
     - Wide, 6 ns
     - Wide, 8 ns
   * - tt
     - 20.45 / 0.50 MHz
     - 11.94 / 0.08 MHz
     - 18.22 / 3.30 MHz
     - 10.03 / 0.97 MHz
   * - slow_cold
     - 24.01 / 0.71 MHz
     - 15.08 / 0.20 MHz
     - 33.04 / 8.39 MHz
     - 21.18 / 3.75 MHz
   * - fast_hot
     - 11.45 / 0.74 MHz
     - 6.02 / 0.10 MHz
     - 7.10 / 1.91 MHz
     - 3.46 / 0.41 MHz
   * - slow_hot
     - 20.33 / 0.62 MHz
     - 12.60 / 0.06 MHz
     - 15.91 / 2.95 MHz
     - 9.14 / 1.00 MHz
   * - fast_cold
     - 16.72 / 0.15 MHz
     - 9.16 / 0.19 MHz
     - 12.13 / 2.03 MHz
     - 6.42 / 0.50 MHz

Each cell reads before / after. At slow_cold, VTUNE 0.6 V, the fine carrier
now reads 2.77, 1.31, 0.61, 0.33 and 0.18 MHz above its settled 23.6702 GHz
from 4, 5, 6, 7 and 8 ns, where it read 38.3, 30.4, 24.0, 19.0 and 15.1 MHz
above 23.6529 GHz before. The parked control node is then 0.24 mV above its
mean at 6 ns and the gates 0.1 mV below it. The wide range is slowest at
slow_cold, VTUNE 0.6 V, where the transmission gate passes a mid-rail voltage
with its least drive.

Windows
-------
Both ranges can now open their windows at 6 ns. From 6 ns every fine carrier
of the table above is within 0.74 MHz of its settled value and every wide one
within 8.4 MHz, against about 3 MHz and 23 MHz for a tenth of the margins of
the fine range's reach at tt and of the wide range at fast_hot. The output
deck was run with both ranges saved from 3 ns (wide to 16 ns, fine to 26 ns)
at slow_cold, slow_hot and fast_cold, VTUNE 0.2, 0.6 and 1.0 V, and at tt with
mismatch sample 3, VTUNE 0.2 and 1.0 V, on the drawn core of commit 6d71a2c
(hand runs, each figure read from 1 ns windows of the same waveforms). From
6 ns the carrier power moved by at most 0.034 dB, every peak VCE and the
varactor oxide by at most 1 mV and the fundamentals of sample 3 by at most
0.07 dB against the window from 24 ns (15 ns in the wide range). Without
mismatch the fundamentals lie 60 to 68 dB below the carrier and still moved
by up to 4.7 dB there, which is within a tenth of their margin. A window from
5 ns moved the common-node fundamental of the wide range at fast_cold by
5.2 dB, at the edge of its tenth.
