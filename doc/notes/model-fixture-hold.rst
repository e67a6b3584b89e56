Fixture drive waited 20 ns for the varactor bias
================================================

The model's fixture drives the core's blocks with a floating sine across TP
and TN. Its fine-range runs opened their window at 20 ns, as the transistors'
fine runs do, and its wide-range runs at 6 ns. The fine runs took three
quarters of the model bench's CPU time.

Cause
-----
The sine starts at full amplitude, and the nonlinear varactors move charge
onto their control nodes and gates in the first cycles. Each node then relaxes
to its mean through its bias path. In the fine range the parked wide pair's
control node returns through the VPARK divider, which holds about 3 pF with
the varactors' junctions, a time constant near 4.5 ns. A fixture deck driven at
tt, fine range, VTUNE 0.4 V, 0.643 V and 11.97 GHz (hand run, 21 ns) read the
wide pair 0.318 fF below its 20 ns value in a window at 6 ns and 0.082 fF
below at 12 ns. A hold that tied the control nodes to the VPARK divider's own
middle node left 0.200 fF at 6 ns, because the charge then relaxes through the
divider instead.

Fix
---
Until 1 ns the fixture ties each varactor pair's control node through 10 ohm
to a 1 uF reference, which the operating point charges to the node's own bias,
and each gate through 300 ohm to VDD. Both are the nodes' means in steady
state, since no direct current flows into a MOS gate or varactor. The 300 ohm
against the gate's coupling capacitor leaves the drive's swing on the gate
within a few percent. After the release the fine-range run above read the wide
pair 0.026 fF above its 20 ns value at 6 ns, and a wide-range run at VTUNE
0.8 V, 0.779 V and 12.28 GHz read the blocks 0.062 fF above their 20 ns value
at 6 ns where the unheld run read 0.265 fF below. The core's own base bias
still settles with about 2 ns, and a 4 ns window moved the amplitude solution
by up to 0.8 %, so both ranges open at 6 ns.

Only the transient fixture decks hold. The small-signal deck and the
transistors' runs are unchanged.

.. list-table:: Largest model error, ``signoff sim signoff/stork.toml model``
   :header-rows: 1

   * - Corner
     - Wide, before
     - Wide, held
     - Wide, held, tap alone
     - Fine, before
     - Fine, held
     - Fine, held, tap alone
   * - tt
     - 0.696 %
     - 0.695 %
     - 0.656 %
     - 0.194 %
     - 0.215 %
     - 0.206 %
   * - slow_cold
     - 0.857 %
     - 0.857 %
     - 0.838 %
     - 0.437 %
     - 0.419 %
     - 0.408 %
   * - fast_hot
     - 0.508 %
     -
     - 0.520 %
     - 0.248 %
     -
     - 0.239 %
   * - slow_hot
     - 0.857 %
     - 0.857 %
     - 0.838 %
     - 0.367 %
     - 0.347 %
     - 0.345 %
   * - fast_cold
     - 0.532 %
     -
     - 0.544 %
     - 0.202 %
     -
     - 0.196 %

Before is the clean-clone CI run of commit dbc87fd. Held is the fixture with
the hold and the tap beside the core, at three corners, and the last columns
add the tap's own decks, at every corner, both on the same extracted core. The largest change of one point's model
frequency was -0.087 % at tt, wide range, VTUNE 0.8 V, where the tuning curve
is steepest and the unheld fixture had read the varactors low.

The divider tap now runs in decks of its own (see the model's documentation),
which moved each point's model frequency by at most 0.04 % at tt and its
amplitude by about 0.8 %, because the tap's conductance alone reads 7 % below
its value beside the core. The model bench at tt took 1673 CPU-seconds with
neither change (beside five other benches on 8 cores, commit ca749e2), about
950 a corner with the hold (three corners side by side) and 754 with both
(alone). These loads differ, so the figures compare only roughly.
