A DIV32 edge after the carrier's last edge
==========================================

Failure
-------
In the startup bench at slow_cold, VTUNE 1.0 V, mismatch sample 5, wide
range, the post-processing exited with "wide DIV32 never settles", although
the oscillator started (-3.56 dBm) and the ratio over the last 8 ns was
within 0.0001 % of 32 (review of the faster biases, finding B1). All four
start-up rows then read as not measured.

Cause
-----
The last DIV32 rising edge fell 3.1 ps after the carrier's last rising edge
at RFOUT in the saved waveform. ``div32_settle`` counted the carrier's
periods over every DIV32 period, and the last one reached past the carrier's
edges, so its count failed and the run was taken as never settled. The ratio
window already kept only DIV32 edges inside the carrier's.

Fix
---
Both the settling time and the ratio window take DIV32's edges from one
reader, ``divided_edges`` in ``benches/post/measure.py``, which keeps only the
edges inside the carrier's first and last rising edges. The test
``test_div32_edge_in_the_carriers_last_period_is_left_out`` puts a DIV32 edge
after the carrier's last and fails without the fix.
