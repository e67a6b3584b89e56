The noise bench could not find the tank's parameters
====================================================

Once the noise bench took its tank from ``spice/inductors.spice`` and
``spice/stork.spice`` instead of the 284 pH and Q of 15 typed into
``signoff/stork.toml``, its first run (``signoff sim signoff/stork.toml noise
--corner tt`` on commit 6d74f4d) stopped with no figure. The
post script looked for the corner's parameters in ``$SIGNOFF_HEADER``, and
for a deck bench that path names a file that signoff never writes.

Cause
-----
A command bench gets its corner header as a file, while a deck bench gets the
same lines written into the top of its own ``run.sp``.

Fix
---
The post script reads the top-level ``.param`` lines of the run's
``run.sp``, where signoff puts the values that a row sets, and fails when
that file is missing. The phase noise at tt is -99.88 dBc/Hz, as before.
