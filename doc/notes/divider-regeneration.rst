Divider stage did not regenerate
================================

The first cut of divider_stage had the architecture's load drop of about
0.25 V (loads of 350 ohm, tails of 0.75 mA, data pair 16 um, hold pair 10 um).
It never toggled in the first version of ``divider_sensitivity`` at tt, not
even with 0.29 V per side at 12 GHz. The output difference decayed from its
start value to about 0.3 mV.

Cause
-----
The gain of the cross-coupled hold pair is about (gm/Id) times half the drop.
The hold devices ran near gm/Id = 10, so the gain at full hold current was
about 1.1 and at the balanced crossing point 0.66. A latch below unity loses
its state, and the ring of two latches then settles at its symmetric point.

Two smaller faults hid it at first. The symmetric operating point is a true
DC solution of the ring, so a transient from it stays there: the benches now
start one output of each stage about 0.3 V low with ``.ic``. Narrower pairs
at the same drop were dead too, and they also starved the tail.

Fix
---
The load drop is now near 0.6 V with a full tail (load_l = 5.5 um at the first
stage) and the hold pair (6 to 6.5 um) is nearly as wide as the data pair (8
um), so that the ring oscillates by itself near the middle of the band. With
10 um coupling capacitors only 0.58 of the pin swing reached the 32 um clock
gates at 12 GHz (ac at tt), against 0.87 with 22 um. With a 24 um clock pair,
18 um capacitors lowered the sensitivity at 13.5 GHz, slow_cold, from 134 to
103 mV and at 10.5 GHz, fast_hot, from 162 to 117 mV (five-step searches in
hand runs of ``divider_sensitivity``). slow_hot stayed the worst corner at
13.5 GHz (222 mV). A 32 um clock pair with 22 um capacitors brought it to 188
mV, with fast_hot at 10.5 GHz at 151 mV.

The second stage's input then decided the rest. With its clock pair at 16 um
and 12 um coupling capacitors, the first stage did not divide at 13.5 GHz,
slow_hot, up to 500 mV. At 6 um and 6 um it needed 103 mV there, and a 6.5 um
hold pair in the first stage moved the two ends to 119 mV (13.5 GHz, slow_hot)
and 133 mV (10.5 GHz, fast_hot). Free-running, the first stage then runs at
11.1 GHz (slow_cold) to 13.9 GHz (fast_hot) referred to its input.

The cost is the headroom of the clock pair and the tail, which both run in
triode at 1.14 V (see the text in the schematic).
