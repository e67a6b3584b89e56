Divider tap saturated and its tail lost headroom
================================================

The figures below come from hand runs of a copy of the cell with its sizes as
parameters, driven as ``benches/divider_tap.sp`` drives it (0.3 V peak per
side at 12.06 GHz through 10 ohm, 15 fF per clock side, 3 ns with the last
1 ns measured), except where a run says otherwise.

Pair saturated with the bases at VDDD
-------------------------------------
The first cut had 3 x 3 um coupling capacitors, each base fed from VDDD
through 10 kohm, 0.49 kohm loads and a 160 um tail. At tt it loaded each tank
side with 8.7 fF and 0.117 mS, above the 0.1 mS budget. Its bases swung
163 mV, and the conducting collector fell 0.54 V below VDDD, so the
base-collector junction reached 0.68 V forward and VCE fell to 0.21 V.

Cause
~~~~~
A base biased at VDDD sits above a collector that falls by the whole tail
current times the load, and the base swing adds to that.

Fix
~~~
The coupling capacitors are 1.8 x 1.8 um, so the base swings about 0.3 of the
tank. The bases are biased from VBB, a tap of the reference ladder
(RT and RR), which lies 0.21 to 0.27 V below VDDD and moves with the
reference current. Because the reference and the loads are both rppd, that
drop grows where the collector drop grows. At 0.5 V input at fast_cold the
junction stays at 0.49 V forward.

Tail in triode at slow_cold
---------------------------
With the bases 0.165 V below VDDD, the emitter sat at 0.099 V at slow_cold
(operating point of the copy with a 1.63 kohm RT), and the collector drop
fell to 0.30 V against 0.40 V at tt, because the 160 um tail left saturation.

Fix
~~~
The tail is 480 um at L 0.5 um (W/L 960) and the reference device 60 um,
which keeps the 1:8 ratio at a lower overdrive. The pair still drops the
emitter to 0.053 V at slow_cold and 0.108 V at tt at the operating point of
the cell, so the tail runs in triode there until the tank swing lifts the
emitter. The current under drive is what the bench reports.

Open: the slow-corner aim against saturation
---------------------------------------------
No point of an 18-point grid (coupling capacitor 1.6 to 2.0 um, RT 6 and
7.5 um long, loads 3.2 to 4.0 um long) gave both 0.2 V at slow_cold with
0.3 V input and a base-collector voltage within 0.5 V at fast_cold with 0.5 V
input. Points within 10 mV of 0.2 V at slow_cold, or above it, reached 0.55 to 0.65 V there. Keeping
the tail saturated at slow_cold (RT 3 or 4.5 um long) raised that voltage to
0.60 to 0.72 V. The cell keeps the saturation limit and gave 179 mV at
slow_cold into 15 fF per side.

That load stood in for the first stage before it existed, and it was far too
light. The first stage, loaded by the second, takes about 94 fF and 0.7 to
1.1 mS per side at 12 GHz, and with it in the bench the clock is 68 mV per
side at slow_cold, 73 mV at slow_hot, 92 mV at tt and 113 to 114 mV at the
fast corners (tap bench, clean-clone run of commit dbc87fd), below the 0.15 V
that the architecture budgets (design review P1). The bench now holds the
first two stages as the tap's load, and the shortfall is open.
