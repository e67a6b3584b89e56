Core pair saturated at fast, hot
================================

With a 4 mA tail the tank swing was 0.56 to 0.62 V per side at fast_hot. The
output bench gave a lowest collector-emitter voltage of 0.15 to 0.18 V for Q1
and Q2, with the base-collector junction forward by 0.72 to 0.77 V, far past
the 0.3 V and 0.5 V of the budget.

Fix
---
Two of the eight output units of ``tail_mirror`` were removed, which gives a
1:30 mirror and a 3 mA tail. The swing is now 0.38 to 0.45 V per side. The
forward base-collector voltage at fast_hot still reaches 0.62 to 0.68 V at
VTUNE 1.0 V, where the swing is largest, so the review row stays open.
