The output and tuning benches lost their operating point at fast_hot
====================================================================

On the core redrawn for the spaces beside wide lines, the operating point of
the fine range failed at fast_hot in the output bench at VTUNE 0.2, 0.5 and
0.6 V and in the tuning bench ("Transient op failed, timestep too small"),
in the clean-clone run of commit b3a0805. The same decks on the layout of
commit 919c8f7 passed.

Cause
-----
From ngspice's default start the HBTs' self-heating reaches NaN at the hot
corners ("The temperature limiting function received NaN"), and the
operating point comes from dynamic gmin stepping. Whether that converges
hangs on small changes of the netlist: here each base crossing's 0.077 ohm
became 0.093 ohm, and the wide range still converged while the fine range,
after the deck's ``reset``, did not.

Fix
---
``benches/vco_start.spice`` starts Newton near the operating point: EN, CN,
VBUF and the temperature rise of each of the seven HBTs, between the values
of the five corners. The output, tuning and tank_cm benches include it. With
a copy of the output deck run for 20 ps at VTUNE 0.2 V (by hand, tree of
commit b3a0805), the start
converged in Newton's first attempt at all five corners with all seven
rises given, and fell back to gmin stepping at slow_hot without the
buffer's two cells, or with them alone. Their names are the extraction's
numbers, which ``tests/test_vco_start.py`` holds to the simulated core.

The output bench at fast_hot and slow_hot (``signoff sim signoff/stork.toml
output --corner fast_hot --samples 0``, every VTUNE point) and the tuning
bench at fast_hot and slow_hot now converge in Newton's first attempt. At slow_hot every output figure
lies within 5e-4 dB of the same bench from the default start (-9.157 dBm
wide and -6.045 dBm fine at VTUNE 0.2 V). The other benches of the VCO on
the full supply still start from the default. In the run of commit b3a0805
they passed, and the logs of vco (fast_hot), noise (fast_hot, slow_hot),
output_load (fast_hot), power (tt) and divider (every corner) show gmin
stepping.
