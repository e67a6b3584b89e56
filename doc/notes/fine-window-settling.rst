Fine-range window opened before the parked pair settled
========================================================

Every transient bench measured over 5 to 6 ns. In the fine range that window
read the carrier 24 MHz above a 25 ns window and the output 0.06 dB high at
tt, VTUNE 0.2 V, while the wide range read 0.2 MHz high.

Cause
-----
In the fine range the wide pair is parked on VPARK. As the oscillation grows,
the varactors move charge onto their control node, which holds about 1 pF and
returns to VPARK through the control resistor, the transmission gates and the
VPARK filter, a tail of about 5 ns. In the wide range the same node is driven
from VTUNE through 1 kohm and settles within a few hundred picoseconds.

Fix
---
The wide window opens at 6 ns and the fine window at 20 ns. At tt the fine
carrier read 23.9443, 23.9394, 23.9364 and 23.9318 GHz at 8, 10, 12 and 25 ns,
and the wide carrier 23.1621 GHz at 8 ns against 23.1620 GHz at 25 ns (output
deck of commit 28b87d3, hand runs). The longer window costs CPU time, so the
transient benches use ngspice's KLU solver, which gave the same output figures
to seven digits at slow_hot in 10.3 s against 19.0 s with the default solver.

A shorter window, tried again
-----------------------------
A fine window from 12 ns would cut a tuning run by about 23 % and an output
run by 29 %. Both benches were run at five corners with the fine range saved
from 11 to 21 ns (output at VTUNE 0.2, 0.6 and 1.0 V, extracted core of commit
ca749e2), and every figure was read from the same waveforms in both windows.
From 12 ns every fine carrier read 1.5 to 5.2 MHz high, most at slow_cold
(VTUNE 0.6 V, 23.6536 against 23.6589 GHz), and the fine fundamentals read
0.2 to 2.1 dB low, most at slow_cold and slow_hot (fine_cn_fund_dbc -60.70
against -62.80 dBc at slow_cold, VTUNE 0.6 V). Power, device stress and the
wide range moved by less than 0.6 mV or 0.004 dB. The carrier still falls by
about 0.6 MHz after 20 ns at tt, with a time constant of about 4 ns, and the
fundamentals still creep by about 0.06 dB/ns at slow_hot. A 12 ns window reads
the fundamentals on the optimistic side, so the fine window stays at 20 ns.
A hold of the parked pair's control node on its operating point until 4 ns
(hand run of the tuning deck at tt) only halved the carrier's offset at 8 ns
(6 against 11 MHz), because the varactor gates, which an oscillating tank
cannot have held without loading it, carry the rest.

One fine transient that steps VTUNE by 0.1 V every 7 ns after its first
21 ns (hand run of the tuning deck at tt) would save 60 % of the fine runs.
It read the carriers of 0.3 to 0.9 V 0.3 to 6.9 MHz below their own 20 ns
runs, most at 0.6 V, and 3 ns earlier in each step they were still lower,
because the fine pair's control node settles through its 7.8 kohm after every
step. The fine points therefore keep a run each.
