The model bench stopped on a failed step
========================================

With the wiring resistance in the simulated core, the model bench failed at
two points of the sign-off: the transistor run at fast_hot, wide, VTUNE
0.8 V lost its operating point ("Transient op failed, timestep too small"),
and in the run of the planted fine-capacitor fault a driven run at tt stopped
on a last step of 2.5e-24 s just before its end. The same end had failed at
fast_cold with the run ending half a step past its window.

Cause
-----
The operating point failed with KLU alone: the same deck without ``.options
klu`` passed, and took 26.2 s against 22.2 s with it. The last step fails when
the time that ngspice reaches lies a rounding error short of the run's end,
which no choice of end avoids at every corner.

Fix
---
A deck whose log shows a failed step runs once more as ``fixtures.retry_deck``
gives it: without KLU, and with every transient ending 0.137 of its step
later, past the window it reads. A second failure fails the bench. The driven
runs end a third of a step past their window. In ``signoff sim
signoff/stork.toml model --corner fast_hot,tt`` the wide transistor deck at
fast_hot ran a second time and passed (model_wide 0.61 %).
