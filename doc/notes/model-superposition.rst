The model from separate blocks read 1.3 % high
==============================================

The first model drove core_pair with buffer_stage in one fixture and the two
varactor pairs with range_switch in another, each with the whole VCO around
it, and added their admittances. At typical it predicted 23.880 GHz at the
wide range, VTUNE 0.6 V, where the extracted transistors oscillate at
23.621 GHz (1.1 %), and its worst errors were 1.2 % in the wide range and
1.3 % in the fine range (``signoff sim signoff/stork.toml model --corner tt``,
hand run of that first model, which was never committed, written down at
commit 6fe5b68).

Cause
-----
The tank's common-mode resonance sits near the carrier, so the second harmonic
at TP and TN is set by everything on the common mode, and the varactor pairs
and their control nodes load it. Without them the core pair's second harmonic
is not the one it sees in the VCO, and its fundamental capacitance is wrong by
8 fF: 373.5 fF without the varactor pairs against 381.6 fF with them, at
11.81 GHz and 1.0 V across TP and TN (hand runs of the two fixtures, written
down at commit 6fe5b68).

Fix
---
Every block of stork_core now sits in one fixture, each behind its own probes,
so each term is still one block's current, measured with the common mode that
the whole core gives it. The worst error at typical fell to 0.66 % (wide) and
0.72 % (fine) in the same bench (hand run at commit 6fe5b68). The rest of the
gap is the drawn MOS devices, which the model's documentation names with its
size.
