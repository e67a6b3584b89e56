The redrawn varactors lowered the tank's common-mode resonance
===============================================================

After the varactor pairs were redrawn for their series resistance (1 um
fingers in the wide pair, 0.5 um in the fine pair, the gate plate over the
block and the control node on Metal2 bands with Metal1 tongues), the output
bench at slow_hot, wide, VTUNE 0.2 V gave -10.64 dBm without any wiring
resistance, where the layout of commit 536fd5c gave -8.10 dBm. The
``tank_cm`` bench put the common-mode resonance at 20.2 GHz at slow_cold,
against 21.6 GHz before.

Cause
-----
The control node of each pair is one net on both sides of the axis, so at RF
it moves with the common mode alone, and its junction to the substrate loads
the common mode only. Magic gives that junction the control node's Metal1 as
well as its diffusion. The kit's extraction rules have no resistance class for
the MOS diffusion, so one finger of each pair receives the node's whole
Metal1 area and perimeter: 174.8 um2 and 2.0 mm on the wide pair's TP side,
where every other finger has 0.19 um2 and 1.38 um. Summed over the fingers,
the extraction held 248 um2 of junction on the wide pair and 186 um2 on the
fine pair, where the GDS holds 188 and 99 um2 of source and drain diffusion.
On the layout of commit 536fd5c the same fault had given 166 and 33 um2
against 239 and 72 um2. The redrawn gate plates and bands also added about
40 fF per side from the gates and control nodes to VSS, which loads the
common mode through the coupling capacitors.

Fix
---
The wiring bench measures the source and drain diffusion of each varactor
half on the GDS, its whole perimeter with the gate edges as the kit's MOS
subcircuit counts it, and ``layout/set_junctions.tcl`` shares it equally
over the fingers of the merged netlist (93.8 um2 and 631 um for each wide
half, 49.6 um2 and 301 um for each fine half). That alone put the resonance
at 20.6 GHz and the output at -9.45 dBm without wiring resistance. The tank
coupling, the trim of the common mode, went from k = 0.3 to 0.45. Runs at
slow_hot, wide, VTUNE 0.2 V with the wiring resistance in (``signoff sim
signoff/stork.toml output`` and ``tank_cm``, each with ``--at
tank_k=...``):

=====  ============================  ============
k      Resonance at slow_cold (GHz)  Output (dBm)
=====  ============================  ============
0.3    20.6                          -10.91
0.4    21.6                          -9.73
0.45   22.1                          -9.37
0.5    22.6                          -9.32
=====  ============================  ============

These runs had CT at 8.5 um, before the tank was re-centred. Past 0.45 the
output gains little, while the fine range at fast_hot fell from 262.4 MHz at
0.45 to 258.5 MHz at 0.5. Trims CGP and CGN of 1.2 um in place of 3 um gave
0.4 dB more at k = 0.4 in a copy of the netlist, and were not drawn.
