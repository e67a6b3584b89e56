Core pair saturated at fast, hot
================================

With a 4 mA tail the tank swing was 0.56 to 0.62 V per side at fast_hot. The
output bench gave a lowest collector-emitter voltage of 0.15 to 0.18 V for Q1
and Q2, with the base-collector junction forward by 0.72 to 0.77 V, far past
the 0.3 V and 0.5 V of the budget.

Fix
---
Two of the eight output units of ``tail_mirror`` were removed, which gives a
1:30 mirror and a 3 mA tail. In the last ``signoff run signoff/stork.toml`` (schematic) the swing is
0.38 V per side at typical. At fast_hot and VTUNE 1.0 V, where the swing is
largest, the lowest VCE is still 0.20 V and the forward base-collector voltage
0.64 V, because the base drive was later raised for the output at slow_cold
(see the note on the wide-range output), so the review rows stay open.
