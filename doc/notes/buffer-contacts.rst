The buffer's collector contacts ran over their rating
=====================================================

Q3 was one npn13G2 cell of eight emitters, biased by a resistor mirror whose
replica had ten times Q3's degeneration for each emitter. At fast_hot and
fast_cold Q3 carried 17.3 to 17.4 mA while oscillating, 0.43 to 0.44 mA for
each of its 40 collector contacts against the 0.3 mA of the SG13G2 Process
Specification (11 years at 105 C), and the HBT corner alone moved its current
by -21 and +26 %.

Cause
-----
The kit cell gives each emitter one collector bar of 1.65 x 0.16 um, which
holds five contacts at the 0.18 um spacing, so the contact count follows the
emitter count. The replica did not mirror: Q3's current was set by its own
base feed drop, emitter resistance and high injection, with a ratio of 16.2
(slow_hot) to 29.7 (fast_cold) to QB.

Fix
---
Q3 is two cells of eight emitters, one each side of the core's axis, with 80
contacts, and RE is eight 25 ohm segments of rppd in parallel. QB is one
emitter over two of the same segments in series, with a base feed of sixteen
times Q3's, so that emitter, emitter resistor and base feed stand in one
ratio of 16. RT is 370 ohm, and the load feed grows from 25 to 30 ohm to hold
the peak VCE into a VSWR 2 load. ``buffer_dc`` feeds the collector through
the load feed and inductor as the VCO does and prints the ratio (15.93 to
16.04 over the five corners on the trial netlists), and the output bench
prints the current per contact for the ``buffer_contact_current`` row.
