The extracted core simulated four times slower than its schematic
=================================================================

With the model bench and two faults that rerun the tuning bench at every
corner, the CI run was heading past its 30-minute aim. The
tuning bench alone took about 8 minutes a corner on the extracted core.

Cause
-----
Magic extracts every finger of a MOS device as a device of its own. The
extracted stork_core holds 273 PSP instances (93 fingers a side in the wide
pair, 18 a side in the fine pair, 51 in the range switch), where its
schematic has 11.
One point of the tuning transient took 78 s on the extracted core under the
load of the day, against about 10 s on the schematic.

Fix
---
``make layout`` now also writes the netlist that signoff extracts
(``signoff extract``) and a copy of it in which fingers that agree in every
node and every parameter, junction areas included, are one instance with
``m`` (``layout/merge_devices.tcl``, 29 instances). ``signoff/stork.toml``
simulates that copy through the cell's ``extracted`` key. Fingers with other
junction areas stay apart, because the kit's junction model does not scale
linearly with a mean area: merging by mean area moved the carrier by 0.1 %.
The same point gives 23.62055369 GHz on both netlists, and it runs in 20.8 s.
``signoff/stork_core.toml`` still simulates signoff's own extraction.

Mismatch samples draw one variation for each merged instance. The kit scales
the threshold and mobility draws of a MOS device with 1/sqrt(m), so those
match 93 independent fingers, but its length and width draws (2 and 4 nm) are
not scaled, so a merged group varies as one finger would. The samples of the
fundamental and start-up rows therefore overstate the length and width
mismatch of the varactor pairs and the range switch. With the same seeds
they gave -38.1 and -40.4 dBc for the fundamental (-35.4 and -37.6 dBc with
one draw per finger) and -8.52 and -5.46 dBm at start-up (-8.41 and
-5.33 dBm), all well inside their rows.

Shared junction areas
---------------------
Magic writes as=0 on every finger but one of a shared diffusion and puts the
whole area on that one, and the kit's ``sg13_lv_nmos`` and ``sg13_lv_pmos``
compute their own ``as`` and ``ad`` wherever ``as`` is 0 and drop the given
``ad``. The merge now shares each device's extracted totals of ``as``,
``ad``, ``ps`` and ``pd`` equally over its fingers, pooling the two areas
where drain and source are one net, as in the varactors, and it joins
fingers drawn either way round. This replaces the rule above that kept
fingers with other junction areas apart, and the merged core holds one
instance for each of its 11 MOS devices. The script stops with a message on
a second subcircuit, a given ``m``, a continuation line, fingers of one device
that differ in another parameter or a merged total that differs from the
input (``tests/test_merge_devices.py``).

On the layout of commit dd63bfd the vco bench at tt gives 23.734 GHz and
1.80 dBm on the merged copy (``signoff sim signoff/stork.toml vco --corner
tt``) and 23.727 GHz and 1.36 dBm on signoff's own extraction, whose fingers
keep the kit's areas (``signoff run signoff/stork_core.toml``).
