stork_ctrl's first code after reset
===================================

Failure
-------
In the first cut of the count-and-wrap design the first code after reset
was taken as it stood, so that DIVOUT could start four DIV32 edges after
RESET_N rose. A change of DIV whose two bits reached the pins one DIV32
period apart just as RESET_N rose put the code between them into the count
for 16 DIV32 periods: DIV 1 to 2 through 0 gave a period of 4, then eight
of 2, then periods of 8 (design review L1, the reviewer's bench on the logic
of commit bd5344a). The reference model of the logic bench took the first
code the same way, so only its pulse monitor could see it, and no case
drove it.

Cause
-----
The agreement of two samples guarded every later code but not the first,
and the synchroniser's register that the first compare would read was
still unknown when the clock had been idle through reset.

Fix
---
The synchroniser of DIV is cleared in reset, and the release synchroniser
lets the count run on the fourth DIV32 edge or later, once two samples of
DIV taken after reset agree. DIVOUT's first rise moves to the fifth edge
after RESET_N rises. The logic bench drives every two-bit change, either bit
first, at six phases after the release, and the cut of commit bd5344a fails
it.
