Spaces beside wide lines in the drawn core
==========================================

Three rules for the space beside a wide line were broken in the drawn core,
at eight places in all, mirrored about the axis:

=======  ==========================================  ========  =========
Rule     Where                                       Space     Rule's
=======  ==========================================  ========  =========
M1.e     Q3's base strap (0.48 um wide) under the    0.20 um   0.22 um
         Metal1 reach of the lower emitter bar
M2.e     each base stack of Q3 under the Metal2 bar  0.225 um  0.24 um
         of the lower emitter bar
M5.f     the C2 bottom plate (18.2 um wide) beside   0.25 um   0.60 um
         the Metal5 of the C1 bottom plate, 15.4 um
=======  ==========================================  ========  =========

``signoff run signoff/stork_core.toml --only drc`` passes with these spaces,
and so does the kit's ``run_drc.py`` with its default tables (both run here
on the layout before the fix); neither reports the three rules at these
places.

Cause
-----
Each space was set by the via and enclosure rules of the shapes on either
side, without the larger space that a line wider than the rule's width asks
for over a run longer than its length.

Fix
---
In ``layout/stork_core.tcl`` the emitter bar's Metal1 reach starts 0.22 um
above the base strap, the base stacks of Q3 stop 0.24 um below the bar's
Metal2, and the Metal5 of each C1 bottom plate starts 0.6 um from the C2
bottom plate. The TopMetal1 of the C2 top plate keeps its reach, so the
TopVia1 array of each base crossing is 2.03 um wide in place of 2.38 um, and
the wiring bench gives each base 0.093 ohm in place of 0.077 ohm (budget
0.15 ohm; ``make layout-resistance`` on the trees of commits b3a0805 and
fc49611).

A KLayout probe run here by hand (not in the project), which measures every
space of Metal1 to Metal5 beside the parts of each layer wider than the
rule's width, in projection over more than the rule's run, notches within one
polygon included, found the eight places above on the layout before the fix
and none under M1.e, M1.f, Mn.e or Mn.f after it. After the fix ``signoff
run signoff/stork_core.toml --only drc,lvs`` passes, and the kit's
``run_drc.py`` with its default tables reports only its density rules, as
before (signoff runs the density rules only on cells with ``density = true``,
which stork_core is not).

The output bench at slow_hot, no mismatch, on the extracted core with its
wiring resistance (``signoff sim signoff/stork.toml output --corner slow_hot
--samples 0``) gives -9.16 dBm in the wide range at VTUNE 0.2 V, against
-9.18 dBm on the layout of commit 919c8f7, and -6.04 dBm in the fine range.
