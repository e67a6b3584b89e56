Divider counts never matched
============================

The first search of ``divider_sensitivity`` printed the upper bound at every
frequency and corner, although single runs at 0.2 V showed 16 output crossings
in the window, exactly the count asked for.

Cause
-----
The counts are the mean of a crossing vector times its length. The product is
16 only to within rounding, so ``if out_count eq 16`` was false for every
trial and each step of the search moved up.

Fix
---
The deck compares each count with its target within half a crossing. At
slow_cold, 13.5 GHz, the five-step search then gave 150 mV instead of 500 mV
on the same sizes.
