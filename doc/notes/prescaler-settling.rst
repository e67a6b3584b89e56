Prescaler delay drifted for tens of nanoseconds
===============================================

The divider bench opened its windows at 18 ns and the startup bench read its
ratio from 28 ns, because the carrier-to-DIV32 ratio of each DIV32 period
stayed away from 32 long after the start. From the operating point the
per-period ratio read 32.296 at 5.6 ns, 32.098 at 8.3 ns and 32.012 at 15 ns
(divider deck saved from 0, slow_cold, fine range, VTUNE 1.0 V). After
power-on it came within 0.1 % at 16.6 ns, then rose again to 32.026 at
23.7 ns and fell back with a time constant near 10 ns (startup deck saved
from 0, slow_cold, wide range, VTUNE 0.2 V, mismatch sample 1). Both are hand
runs on the extracted core of commit 7a57897.

Cause
-----
A DIV32 period holds 32 carrier periods plus the change of the prescaler's
delay over that period, counted in carrier periods. The prescaler alone,
driven by an ideal 11.9 GHz sine from its operating point (slow_cold, hand
runs of the tap, the four stages and cml_to_cmos on the bench supply feed),
showed the delay up to stage 4's outputs within 2 ps of its final value from
4 ns, while the delay through cml_to_cmos moved by about 30 ps from 4 to 19 ns
with a time constant of about 3.5 ns.

- The converter's gates sat behind 0.1 pF on 25 kohm, in series with the 3.7
  kohm loads of stage 4, so an offset of the gate bias decayed with about
  3.8 ns. At slow_cold the converter's delay moves by about 2.4 ps per mV of
  gate offset (the converter alone at 0.75 GHz, 0.34 V of swing through 3.7
  kohm).
- After power-on the biases of stages 3 and 4 crept. Their ladders held 10 and
  16 kohm behind VCM, and the common mode of the clock coupling charges
  through them, so VCM of stage 4 rose from 0.690 V at 11 ns to 0.745 V at
  23.7 ns. Its tail current and its output common mode followed, and the
  converter's gates lagged that drift by 8 to 22 mV. A 20 mV common-mode step
  on a stage's inputs settled with 1.3 ns in stage 2, 3.9 ns in stage 3 and
  4 ns in stage 4 (each stage alone, clocked by an ideal sine, slow_cold).

Fix
---
.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Before
     - After
   * - divider_stage
     - MREF, every stage
     - tail_w/8
     - 24 um in 12 fingers
   * - stage 2
     - bias_l
     - 11.5 um (1:8)
     - 5.75 um (1:4)
   * - stage 3
     - bias_l, cap_w
     - 19.5 um (1:8), 10 um
     - 6.5 um (1:2.7), 7 um
   * - stage 4
     - bias_l, cap_w
     - 30 um (1:8), 8 um
     - 7.5 um (1:2), 6 um
   * - cml_to_cmos
     - CA and CB, RA and RB
     - 8 um, 44 um
     - 5 um, 11 um
   * - cml_to_cmos
     - second stage, keepers (n/p)
     - 2/4 um, 0.3/0.6 um
     - 0.5/1 um, 0.15/0.3 um

Every ladder now carries the first stage's reference, and the same
common-mode steps settle with 0.85, 1.2 and 1.0 ns in stages 2, 3 and 4. The
first stage and the tap are unchanged.

The faster coupling of the converter alone was not enough. With RA and RB at
11 um the converter's delay still drifted with 1.2 ns, because its first
inverters, about 0.1 V from their threshold at slow_cold, drove the 2 and 4 um
second inverters too slowly to reach the rails within a half period, so that
their delay followed the sub-mV settling of the gate bias. The lighter second
stage lets them reach the rails, and the converter alone then settles with
about 0.5 ns from an abrupt start. Its gates now swing about half of the
input per side, and its duty stays within 1 % of 50 % (cml_to_cmos bench,
0.996 % at slow_cold against 0.64 % before).

Tried and dropped
~~~~~~~~~~~~~~~~~
Smaller clock bias resistors in the first stage (1.5 um) or in every stage
(5 um) shortened the drift from the operating point but slowed the power-on
case. With RBP and RBN short against the ladder behind VCM, the first stage's
clock common mode pulled VCM along and settled with 3 to 4 ns after the tap's
common mode fell by about 35 mV when the tank started. A 1:4 mirror in the
first stage cost about 0.1 mA and did not shorten the power-on drift, and RA
below 11 um only made the converter's first excursion larger.

Figures
-------
Per-period ratio minus 32 from the operating point (divider deck saved from 0
to 16 ns, five corners, both ranges, VTUNE 0.2 and 1.0 V, extracted core of
commit d069c3c), worst of the four runs at each corner, and the time from
which every later period holds 32 within 0.002 once the carrier's own drift
is taken out. That drift is the prescaler's delay (0.54 ns at tt, 0.95 ns at
slow_cold, 0.58 ns at fast_hot, 0.70 ns at slow_hot, 0.57 ns at fast_cold,
fitted from the fine range after 10 ns) times the change of the carrier over
the period, which comes from the varactor biases. It is -0.003 to -0.006 at
8 ns in the fine range and below 0.001 in the wide range, and it is the same
before and after the change, because the carrier moves alike in both. Each
figure below is the first DIV32 period that ends at or after the time given.

.. list-table::
   :header-rows: 1

   * - Corner
     - 7 ns
     - 8 ns
     - 10 ns
     - 12 ns
     - within 0.002 without the carrier's drift
   * - tt
     - -0.0044
     - -0.0026
     - -0.0020
     - -0.0010
     - 7.6 ns
   * - slow_cold
     - +0.0094
     - +0.0094
     - -0.0032
     - -0.0024
     - 9.4 ns (wide, VTUNE 0.2 V)
   * - fast_hot
     - -0.0024
     - -0.0017
     - -0.0013
     - -0.0005
     - 7.7 ns
   * - slow_hot
     - +0.0135
     - -0.0030
     - -0.0023
     - -0.0015
     - 10.1 ns (fine, VTUNE 1.0 V)
   * - fast_cold
     - -0.0027
     - -0.0022
     - -0.0020
     - -0.0019
     - 7.5 ns

Before the change the same deck read +0.098 at 8.3 ns, +0.041 at 11 ns and
+0.012 at 15 ns at slow_cold (fine, VTUNE 1.0 V).

After power-on (startup deck saved from 0 to 24 ns, slow_cold, both ranges,
VTUNE 0.2 and 1.0 V, the nominal sample and mismatch samples 1 and 2) every
DIV32 period holds 32 within 0.1 % from 12.2 to 14.0 ns and the wide range
within 0.002 from 13.5 to 18.2 ns. The
fine range's carrier still falls by 35 MHz per DIV32 period at 13.6 ns
(VTUNE 1.0 V), which alone puts its periods 0.025 to 0.033 below 32 there.
Over the startup bench's 8 ns window the error against 32 is at most 0.048 %
from 12 ns in the twelve runs. In the nominal sample (fine, VTUNE 1.0 V, run
to 36 ns) it is 0.010 % from 18 ns, 0.008 % from 20 ns and 0.0013 % from
28 ns, against 0.042 to 0.059 % from 28 ns on commit 7a57897 (sign-off run,
eight mismatch samples).

The other figures of the prescaler hold at five corners. The table gives the
worst over the corners and VTUNE points of each row, before from the sign-off
run of commit 7a57897 and after from the same benches on commit d069c3c
(``signoff sim``), both on the extracted core with the prescaler as
schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - After
   * - first-stage sensitivity (fast_hot, 10.5 GHz)
     - at most 150 mV
     - 127.76 mV
     - 127.78 mV
   * - prescaler current (tt)
     - at most 6 mA
     - 5.32 mA
     - 5.54 mA
   * - DIV32 duty
     - 40 to 60 %
     - 49.66 to 50.22 %
     - 49.77 to 50.30 %
   * - cml_to_cmos duty error (slow_cold)
     - at most 5 %
     - 0.64 %
     - 1.00 %
   * - largest divider product at RFOUT (fast_hot, VTUNE 1.0 V)
     - at most -30 dBc
     - -74.2 dBc
     - -77.3 dBc
   * - common-mode product at TP and TN
     - at most -45 dB
     - -93.0 dB
     - -92.0 dB
   * - differential product at TP and TN (slow_cold, VTUNE 1.0 V)
     - at most -50 dB
     - -79.5 dB
     - -81.6 dB
   * - tap capacitance, conductance (slow_hot)
     - 10 fF, 0.1 mS
     - 4.75 fF, 0.0331 mS
     - 4.75 fF, 0.0331 mS
   * - tap clock per side (slow_cold)
     - 150 mV, stretch
     - 68.0 mV
     - 68.0 mV
