Via arrays lost their end enclosure
===================================

Two DRC failures of the drawn core came from via arrays.

Stacks painted over the rsil heads broke the heads' own Via1 arrays (V1.a,
V1.b and M2.c1 at the junction of RD and RE). The ESOURCE stack now starts at
Metal2, between the two rows of heads, over a Metal2 plate that joins them.

With Q3 at seven emitters instead of eight (a trial of the size variables, not
a design point), the base and collector stacks of Q3 failed M2.c1, M3.c1,
M4.c1, V2.c1 and V3.c1. Magic places the cuts inside a contact area with the
minimum border, which is too little at the ends of some arrays. Every stack
now paints its metals 50 nm beyond the via area, and the buffer column scales
with the emitter count of Q3. Both the design sizes and the trial sizes then
passed the kit's deck.
