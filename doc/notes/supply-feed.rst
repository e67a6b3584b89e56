Carrier lost through the supply wiring
======================================

Fed through 0.1 ohm in series with 0.5 nH, the first cut gave -12.8 dBm at
typical and VTUNE 0.6 V, and -16.7 dBm at slow_cold and VTUNE 0.2 V, against
-5.4 and -9.4 dBm from an ideal supply (vco bench, schematic).

Cause
-----
The carrier's common-mode current returns through the tank's centre tap, and
no cell held any decoupling. The supply wiring then added to the common-mode
inductance of both tank sides and detuned the common-mode resonance that the
trims had set.

Fix
---
Every bench now takes its supply from the shared fixture, a source behind
0.1 ohm and ``lsupply`` (0.5 nH by default). ``stork`` holds the decoupling
and the inductance that extraction cannot see:

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Basis
   * - centre-tap decoupling
     - 8 x 2.5 pF cap_cmim (41 x 41 um)
     - each behind 10 pH of strap and via stack
   * - damping
     - 4 x 2.5 pF cap_cmim behind 18 ohm of rsil
     - damps the supply ring near 1.3 GHz
   * - load decoupling
     - 4 x 2.5 pF cap_cmim beside the load inductor
     - each behind 10 pH
   * - tank feed, TP and TN
     - 14 pH each
     - 30 um of 10 um TopMetal2 at 0.45 pH/um
   * - centre-tap line
     - 14 pH
     - 30 um of 6 um TopMetal2 at 0.45 pH/um
   * - EN loop (``lloop``)
     - 40 pH
     - 60 um of 20 um Metal1 strap 8 um under the collector feeds at
       0.5 pH/um, plus 10 pH in the tail's fingers

The tank inductor is now 272 pH, so that with its feed the tank holds 300 pH.
The common-mode trims were set again with all of this in place: k = 0.1,
CGP and CGN of 3 x 3 um, and CTA and CTB of 9.65 um to keep the differential
capacitance. VPARK was lowered to about 0.678 V (RTOP 15.9 um, RBOT 20.7 um) to
centre the fine range.

The decoupling alone stays below 0.18 ohm from 22.5 to 25.9 GHz. Without the
damping units the range_settle bench at tt left the varactor gates 9.8 mV from
their operating point at 20 ns, because 20 pF on 0.5 nH rings with little loss.
With them every bias there is within 1 mV. In the startup bench at slow_cold
the supply overshoots to 1.29 V during the ramp and settles within 1 mV by
10 ns, so the window at 29 ns reads a settled circuit.

Figures from ``signoff sim signoff/stork.toml BENCH --corner CORNER`` on the
schematic with estimated wire loads:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - carrier, wide, VTUNE 0.6 V (vco)
     - -4.1 dBm
     - -5.5 dBm
     - -3.9 dBm
   * - the same with 1 nH of supply wiring
     - -4.1 dBm
     - -5.5 dBm
     - -3.9 dBm

The carrier depends on the EN loop. At typical the vco bench gave -4.3 dBm
with ``lloop`` at 20 pH and -6.2 dBm at 80 pH. An added capacitance on EN
lowers it too (0.3 pF gave -7.2 dBm), so the tail devices should not grow.

The common-mode impedance of the tank stays below the 60 ohm budget over part
of the band. At typical it peaks at 62.6 ohm at 22.8 GHz and falls to 51.5 ohm
at the band's upper edge (tank_cm bench). The added lines raise the
common-mode inductance, the trims then had to shrink, and the loss of the
common mode did not change, so the peak is lower and the band is not covered.
