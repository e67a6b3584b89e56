stork_ctrl's setup at the slow Liberty corner
=============================================

Failure
-------
The first cut of stork_ctrl counted each half period down and reloaded the
counter from the code as DIVOUT toggled, with the code chosen between the
synchronised pins and the code in force in the same cycle. Through the
stock flow at 1.1 ns with the 5 % derate its worst setup slack was
-0.308 ns at the slow corner (1.08 V, 125 C) and +0.516 ns at the fast one,
with 0 routed violations and hold met (``make ctrl-flow`` on the tree of
that cut). The worst path ran from div_last through five gates into count,
0.86 ns, and even count to count missed by 0.12 ns. The flow's repair
reported after floorplan, clock tree and global route that it could not
repair every setup violation.

Cause
-----
At the slow corner a kit gate takes 0.18 to 0.31 ns and a flip-flop's
clock-to-Q and setup about 0.5 ns together, so a 1.1 ns period with the
derate leaves room for about two gates between flip-flops. The reload value
was decoded from a code that was itself selected in the same cycle.

Fix
---
A free-running four-bit count whose bit selects DIVOUT through one mux4.
Every ratio's period divides the count's 16 states, so a code taken as the
count wraps gives whole periods of the old ratio and then of the new. The
wrap and the agreement of two successive samples of DIV are registered one
edge ahead, and DIVOUT is the selected bit, inverted, one edge later. The
longest path is a register, two gates and a register. Through the same flow
the worst setup slack is +0.101 ns at the slow corner, hold +0.114 ns at the
fast one, with 0 routed violations and 52 cells (``make ctrl-flow`` on
commit bd5344a). The cost is three more flip-flops, 18 in all, and a new
code now waits for the count to wrap, at most 20 DIV32 periods.
