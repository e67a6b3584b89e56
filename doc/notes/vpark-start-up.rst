Parked control node missed the start-up bias check
===================================================

With the gate resistors across their coupling capacitors, XRFILT at its
shortest and XCFILT removed, 24 um transmission gates and a 3.3 kohm VPARK
divider left the parked pair's control node 5.8 mV above its operating point
in the window from 12 ns after power-on (slow_cold, no mismatch, VTUNE 0.2 V,
fine range). With the divider of 4.8 kohm it was 8.1 mV. The startup bench fails a run when any bias is more than 5 mV from
its operating point as its window opens, and that window is to open near
12 ns. Both figures come from hand runs of the startup deck, stopped at 15 ns,
on the extracted core of commit 7a57897 with the sizes changed in its netlist.

Cause
-----
The oscillation starts near 8 ns at slow_cold and pushes the parked control
node 15 to 20 mV up, as in the note on the varactor bias settling. The node
returns through its control resistor, the transmission gates and the divider.
At slow_cold a 24 um transmission gate passes 0.69 V with about 490 ohm,
because neither of its devices is far above threshold there.

Fix
---
The transmission gates are 48 um and the divider
2.19 kohm, which draws about 0.55 mA from VDD, 0.35 mW more than before. In
the same hand runs the control node was then 3.4 mV from its operating point
at 12 ns, and 3.0 mV with XCFILT removed as well. XCFILT stays, because it
costs only 0.4 mV there, and XRFILT is cut to the shortest rppd.

At slow_cold a 48 um gate has 307 ohm at VPARK (0.693 V) and 776 ohm at
0.6 V, where both of its devices are near threshold, and 17 to 69 ohm at 0.1
to 0.4 V and 65 ohm at 1.0 V (DC decks of the review of the faster biases; an
earlier version of this note gave 250 ohm, scaled from the 24 um gate).

The divider carries 0.64 mA at fast_cold (``range_settle`` bench). Its stubs
to the VDD and VSS tracks are 1.4 um wide with three Via2 cuts each, its heads
have five Via1 cuts, and the switch's VDD and VSS pads pass it through two Via2
cuts and the core's VSS line through two Via1 cuts, which the ratings used in
the note on current densities put at 0.70 mA and 0.78 mA.

The startup deck run to 16 ns on the extracted core of commit 6d71a2c at
slow_cold gives the largest bias error below in the window from each start
(hand runs, each bias read as its mean over the first core period, as the
startup bench reads it).

.. list-table::
   :header-rows: 1

   * - Run
     - Range
     - 10 ns
     - 12 ns
     - 13 ns
     - Within 5 mV from
   * - no mismatch, VTUNE 0.2 V
     - wide
     - 15.1 mV
     - 7.3 mV
     - 5.0 mV
     - 13 ns
   * - no mismatch, VTUNE 0.2 V
     - fine
     - 8.9 mV
     - 3.0 mV
     - 1.7 mV
     - 12 ns
   * - sample 1, VTUNE 0.2 V
     - wide
     - 15.1 mV
     - 7.3 mV
     - 4.9 mV
     - 13 ns
   * - sample 1, VTUNE 0.2 V
     - fine
     - 8.4 mV
     - 3.0 mV
     - 1.6 mV
     - 12 ns
   * - sample 2, VTUNE 0.2 V
     - wide
     - 15.4 mV
     - 7.3 mV
     - 5.0 mV
     - 13 ns
   * - sample 2, VTUNE 0.2 V
     - fine
     - 8.2 mV
     - 2.9 mV
     - 1.6 mV
     - 11 ns
   * - no mismatch, VTUNE 1.0 V
     - wide
     - 0.9 mV
     - 0.6 mV
     - 0.5 mV
     - 9 ns
   * - no mismatch, VTUNE 1.0 V
     - fine
     - 9.7 mV
     - 3.4 mV
     - 1.9 mV
     - 12 ns
   * - sample 1, VTUNE 1.0 V
     - fine
     - 8.5 mV
     - 2.9 mV
     - 1.6 mV
     - 12 ns
   * - sample 2, VTUNE 1.0 V
     - fine
     - 8.3 mV
     - 2.8 mV
     - 1.6 mV
     - 11 ns

In the wide range at VTUNE 0.2 V both control nodes and VTUNE itself return
through VTUNE's 1 kohm source, which charges about 2 pF of varactor channel
there with about 2.4 ns, so that case needs 13 ns. Before the change the same
deck, without mismatch, reached 5 mV at 23 ns in the wide range (fine control
node) and at 19 ns in the fine range (fine gates). The wide range at VTUNE
1.0 V and samples 1 and 2 stay within 1 mV from 10 ns.
