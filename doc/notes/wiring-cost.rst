The drawn core's wiring resistance reached no row
=================================================

The sign-off extracts the drawn core for capacitance alone. On the layout of
commit 536fd5c each varactor gate node reached its coupling capacitor through
about 12 ohm, each tank line reached C1 and CT through 0.8 and 1.4 ohm, each
base crossed from C2 to C1 through 1.2 ohm and EN joined the emitters through
a 1.2 um link. Every row passed on the capacitance-only netlist, while the
measured resistance put into that netlist stopped the oscillation at slow_hot
and left -18.6 dBm at tt, VTUNE 1.0 V (wide).

Cause
-----
The paths were drawn for their DC current and for symmetry, and no figure of
any bench could see their series resistance.

Fix
---
Every RF path is drawn for a fraction of an ohm (design review, R47 to R51),
and the ``wiring`` bench measures it on the GDS at 85 C (note on the wiring
bench). Paths, before (layout of commit 536fd5c) and after (layout of commit
919c8f7):

=========================================  ===========  ===========  ======
Path                                       Before (ohm)  After (ohm)  Budget
=========================================  ===========  ===========  ======
wide pair, gate node to gate node           26.92        0.600        1.0
fine pair, gate node to gate node           30.57        0.884        1.0
TP and TN bridge to C1                      0.790        0.109        0.25
C1 top plate to CT, each side               0.574        0.056        0.10
base crossing, C2 to C1                     1.227        0.077        0.15
each emitter bar to the axis                1.156        0.303        0.40
=========================================  ===========  ===========  ======

The kit's HBT cell adds 0.282 ohm of its own from each emitter to its bar,
which no drawing changes. The RMS current of each path, read in the
resistors of the wired core with the output bench at fast_cold, both ranges,
VTUNE 0.2, 0.6 and 1.0 V (a copy of the deck that saves their currents, run
by hand), is at most 7.58 mA in the wide pair's gate path, 1.98 mA in the
fine pair's, 9.38 mA in a bridge, 4.69 mA in a CT tab, 4.22 mA in a base
crossing and 2.67 mA in an emitter path (1.87 mA of it DC). The bench holds
each cut at 8.0, 2.1, 11.5, 6.4, 4.6 and 2.8 mA, and the worst, a Via2 of the
emitter field, carries 0.11 of its rating. The process specification gives
no rule for RMS current, so the cuts are held to their DC rating.

What remains still costs output. The output bench on the capacitance-only
netlist of the redrawn core and on the same netlist with the measured
resistance put in, no mismatch (``signoff sim signoff/stork.toml output
--corner tt,slow_hot --samples 0``, with ``-D
core=build/merged/stork_core.plain.spice`` for the first):

=========================  ===========  ===========  ===========  ===========
Point                      Wide, plain  Wide, wired  Fine, plain  Fine, wired
=========================  ===========  ===========  ===========  ===========
tt, VTUNE 0.2 V            -3.75 dBm    -4.67 dBm    -1.70 dBm    -2.40 dBm
tt, VTUNE 0.6 V            -2.10 dBm    -2.98 dBm    -1.25 dBm    -2.00 dBm
tt, VTUNE 1.0 V            -2.08 dBm    -2.72 dBm    -1.32 dBm    -2.02 dBm
slow_hot, VTUNE 0.2 V      -7.94 dBm    -9.18 dBm    -5.17 dBm    -6.06 dBm
slow_hot, VTUNE 0.6 V      -5.02 dBm    -6.03 dBm    -4.55 dBm    -5.43 dBm
slow_hot, VTUNE 1.0 V      -5.89 dBm    -6.68 dBm    -4.78 dBm    -5.65 dBm
=========================  ===========  ===========  ===========  ===========

Each group alone, at slow_hot, wide, VTUNE 0.2 V, costs 0.64 dB (the
varactor paths), 0.32 dB (bridges and CT tabs), 0.23 dB (emitters) and 0.05
dB (bases). A tenth of the output row's margin there is 0.21 dB, so the
resistance cannot be left out. Only EN of these paths meets a port, and the
emitters' resistance is differential, so it cannot sit in ``spice/stork.spice``
either. ``make extracted`` therefore writes the merged extraction with each
path's resistance put in (``layout/add_wiring.tcl``, at its 27 C value with
its temperature coefficient, so that each corner sees its own), and every row
of ``signoff/stork.toml`` simulates that netlist, while the extraction itself
stays capacitance-only. With no mismatch the fundamental at RFOUT is -72.4 to
-75.3 dBc at tt (-71.4 to -74.2 dBc without the resistance), and every mirror
pair of couplings of TP and TN and of B1 and B2 holds within 2 %.
