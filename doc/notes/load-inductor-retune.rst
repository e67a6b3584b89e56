The drawn two-cell buffer detuned its load
==========================================

With Q3 drawn as two cells of eight emitters, the output at slow_hot (wide,
VTUNE 0.2 V) fell to -9.18 dBm, against -8.36 dBm on the trial netlist that
had the two cells without their wiring.

Cause
-----
The extraction puts 29.9 fF on BUFC against 14.8 fF for the single cell, and
the second cell doubles Q3's own collector capacitance. The 500 pH load was
sized for the single cell, so the collector's resonance fell well below the
band and the stage lost gain at the carrier.

Fix
---
The load inductor is 300 pH, still with a Q of 10. Each line below is
``signoff sim signoff/stork.toml output`` at slow_hot (wide, VTUNE 0.2 V) and
at fast_cold (VTUNE 1.0 V), and ``output_load`` at fast_cold (VTUNE 0.8 V),
on the drawn core of commit a935a70 with the tank line estimate of the next
commit and the inductor changed in a copy.

==========  ===============  ===============  ==================  ==============
Load        slow_hot output  fast_cold        peak VCE, fast_cold  peak VCE into
inductor    (wide)           output (wide)    into 50 ohm          VSWR 2
==========  ===============  ===============  ==================  ==============
500 pH      -9.18 dBm        +0.06 dBm        1.210 V             1.332 V
430 pH      -8.75 dBm        +0.36 dBm        1.246 V             1.369 V
400 pH      -8.55 dBm        +0.50 dBm        1.263 V             1.384 V
370 pH      -8.35 dBm        +0.65 dBm        1.280 V             1.400 V
340 pH      -8.17 dBm        +0.80 dBm        1.298 V             1.414 V
300 pH      -8.01 dBm        +0.97 dBm        1.326 V             1.432 V
270 pH      -8.03 dBm        +1.05 dBm        1.336 V             1.454 V
==========  ===============  ===============  ==================  ==============

300 pH gives the most at slow_hot and keeps 68 mV under the VSWR 2 row.
