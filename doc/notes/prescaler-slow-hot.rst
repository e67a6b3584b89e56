Prescaler stopped dividing at slow_hot
======================================

With the stage sizes that met the first stage's sensitivity row at all five
corners, the whole prescaler gave a carrier-to-DIV32 ratio of 22.5 to 23.3 in
the wide range and 21.5 to 21.8 in the fine range at slow_hot, with DIV32 at
1.09 GHz at both VTUNE points (divider bench, VTUNE 0.2 and 1.0 V). The other
four corners read 31.99 to 32.02.

Cause
-----
The second stage did not toggle. A hand run of the same deck with the stage
outputs saved (slow_hot, wide, VTUNE 1.0 V) showed 0.26 V of differential
swing at the tap, 0.36 V at the first stage's outputs at 6.12 GHz, and 7 mV at
the second stage's. The third stage then ran free at about 4.5 GHz referred to
its input. At slow_hot the tails carry least and the pairs have least gain, so
the 8 um loads of the second stage (about 1 kohm) left its latches below unity
gain, as the first cut of the stage was at every corner.

Fix
---
The loads of stages 2, 3 and 4 are 12, 18 and 26 um (were 8, 13 and 19 um).
Hand runs of the four stages and cml_to_cmos alone, driven at 0.13 V peak per
side through 300 ohm (11.25 GHz at the slow corners, 12.8 GHz at the fast
ones), divided by 16 at all five corners with these loads. The second stage's
differential swing was then 0.38 V at slow_hot and 0.41 V at slow_cold, against
0.15 and 0.31 V with the old loads, which also failed at slow_hot in that run.
Loads of 11, 16 and 24 um divided as well, with 0.36 V at slow_hot.
