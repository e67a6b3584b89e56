VPARK could not settle on a 20 uA divider
=========================================

The first range switch drew 20 uA in its VPARK divider and left 114 mV of error
20 ns after power-on.

Cause
-----
The parked control node of the wide varactor pair holds about 1 pF and is
pushed up through the varactors while their gates ramp with VDD. That charge
leaves through the divider's 15 to 18 kohm, a time constant near 20 ns.

Fix
---
The divider is now 2 kohm over 2.8 kohm, about 250 uA, with a 0.8 kohm control
resistor in the varactor pair and 24 um switch devices. The ``range_settle``
bench leaves at most 1.2 mV of error at 20 ns. A 4 kohm divider left 6.1 mV at
slow_cold. The divider costs about 0.3 mW.
