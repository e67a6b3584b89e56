The buffer's emitter current ran through four Via2 cuts
=======================================================

With RE of nine rppd at 2.8 ohm straight to VSS, Q3 carries 8.0 to 21.8 mA
over the five corners (``signoff sim signoff/stork.toml buffer_dc`` at each
corner, commit 57d3899), the highest at fast_cold. The drawn core still had
the emitter path of the rsil network.

Cause
-----
The emitter of Q3 reached RE through four Via2 cuts of 0.19 um and the 0.3 um
head bars of the rsil array, and RD returned to VSS through a 0.5 um Metal1
strip of about 2.5 ohm. Four Via2 cuts carry 1.6 mA in the SG13G2 Process
Specification (section Maximum Current Densities, 11 years at 105 C). The
extraction is capacitance only, so no simulation saw the strip either.

Fix
---
``layout/stork_core.tcl`` draws Q3 as two npn13G2 cells of eight emitters
(XQ3A and XQ3B), mirror images on either side of the axis, and RE as eight
rppd of 8 x 0.5 um, four over each cell in two rows of two, with no RD and no
CE. Every DC path of the core is sized with the limits of that section. The
buffer paths are drawn for 22 mA, 11 mA a cell, which covers the 16.4 mA of
fast_hot, and the tail for 4 mA. The VSS pin is a TopMetal1 strap on the axis
at the bottom edge, and EN has two mirrored pins.

Each cell's emitter bar rises on Metal2 straight into the lower emitter bar
of its own segments. A Metal3 plate over both cells reaches the upper emitter
bars through bridges past the VSS islands, 2.2 um between the two columns of
a cell, 1.7 um outside them and 1.2 um on the axis. The VSS bar between the
rows of each column is 3 um tall and rises through its island to a Metal4
plate, a Metal5 pad over each cell and a TopMetal1 pad across both, which the
strap takes down to the pin.

The cut counts below were read from the GDS that ``make layout`` writes at
commit 58f78a5. A contact bar counts as the square contacts that fit in its
length. The contacts and Via1 inside the kit's HBT cells are the kit's own.
Each emitter has one collector contact bar of 1.65 x 0.16 um, which holds
five, so the 80 collector contacts of the two cells carry 0.28 mA each at 22
mA against 0.3 mA, and the 64 Via1 on each cell's emitter bar carry 0.17 mA
each. The device's own rating is the ICMAX of 3.5 mA an emitter (section
npn13g2), 56 mA for both cells. Each RE body carries 2.75 mA against 9.6 mA
at 1.2 mA/um (section Rppd).

.. list-table::
   :header-rows: 1
   :widths: 18 14 26 24 18

   * - Path
     - Current
     - Layer and width
     - Cuts per via level
     - Limit met
   * - Buffer emitter, each cell to its four segments
     - 11 mA a cell, drawn for 22 mA in all
     - Metal2 14.5 um from each emitter bar into the lower emitter bar;
       Metal3 plate 41.4 um, 4.5 um a cell in the bridges past the VSS
       islands; Metal1 bars 8 um over the heads, Metal2 bars 37.9 um across
       both cells
     - Via2 330 a cell off the emitter bar and the lower emitter bar, 240
       into the upper emitter bar; Via1 93 for each lower head and 96 for
       each upper head; 23 contacts a head
     - Metal2 29 mA against 11 mA, Metal3 9 mA and Via2 96 mA against the
       5.5 mA of the upper row, Via1 37 mA and contacts 6.9 mA against
       2.75 mA
   * - Buffer return, RE to the VSS pin
     - 22 mA, 5.5 mA a column of two segments
     - Metal1 and Metal2 bars 3 um tall between the rows; Metal3 islands
       7.6 um; Metal4 plate 41.4 um; Metal5 pads 14.7 um, one a cell;
       TopMetal1 pad 35.5 um and strap 10 um to the pin
     - Via1, Via2 and Via3 96 each a column, shared by its two segments;
       Via4 248 and TopVia1 51 a cell
     - Via1 to Via3 38 mA against 5.5 mA, Metal4 83 mA, Metal5 29 mA,
       Via4 99 mA and TopVia1 71 mA against 11 mA, TopMetal1 150 mA
   * - Buffer collectors, Q3A and Q3B to the BUFC pin
     - 22 mA, 11 mA a cell
     - Metal1 14.8 um over and below each collector strap; Metal2 to Metal4
       14.5 um, then one Metal4 plate 34.2 um down to the pin
     - Via1, Via2 and Via3 105 each a cell in three rows, the top row of
       Via1 on the strap
     - Vias 42 mA, Metal4 68 mA, Metal1 14.8 mA against the 7.3 mA of the
       two lower rows of a cell
   * - Tail, Q1 and Q2 emitters to the EN pins
     - 3.75 mA (30 x IREF at 125 uA), drawn for 4 mA
     - Metal3 to TopMetal2 over each emitter field and along the 4 um rail,
       a TopMetal2 strap as tall as the rail across the axis, two pins of
       4 um (redrawn for its series resistance, note on the wiring's cost)
     - Via2 68 for each emitter, four rows of TopVia2 over each field
     - Via2 27 mA, Metal3 14.8 mA, rail 8 mA on Metal3 alone, strap 64 mA
       against one emitter's 1.9 mA
   * - VDD pin to the range switch divider
     - 0.29 mA (1.26 V across 18.3 squares of rppd at 234 ohm)
     - TopMetal2 pin 3.5 um; Metal3 rails and lines 1 um; Metal2 pad 0.5 um;
       Metal3 track 0.5 um in the switch
     - TopVia2 1, TopVia1 9, Via4 30, Via3 12, Via2 2 at the pad; in the
       switch Via2 1 at XRTOP, Via1 5 and 6 contacts a head
     - Via2 0.4 mA, Metal2 1 mA, contacts 1.8 mA
   * - Divider return to the VSS pin
     - 0.29 mA
     - Metal3 track 0.5 um in the switch; Metal2 pad 0.5 um; Metal1 line
       1 um, rail 4 um, 1.8 um columns beside Q3A and Q3B, then the buffer
       return
     - Via2 1 at XRBOT and 2 at the pad; Via1 2 onto the line; Via1 to Via3
       33 each in the columns beside Q3A and Q3B
     - Via2 0.4 mA, Via1 0.8 mA, Metal1 1 mA
   * - VDD to RB1 and RB2
     - 6 uA (1.8 mA base of Q1 over a beta of 300)
     - Metal3 line 1 um, Metal2 bars 0.3 um
     - Via2 2, Via1 1 a head
     - Via1 0.4 mA
   * - VBUF to the bases through RBUF and CN
     - 73 uA (22 mA over a beta of 300)
     - Metal2 0.5 um to the pin; RBUF's foot straight into the C2 bottom
       plate; Metal5 risers 1.1 um from both ends of each base strap into
       the C2 bottom plates
     - Via1 1 a head; Via2 to Via4 2 each at the foot; Via1 to Via4 9 each
       at each end of a base strap
     - Via1 0.4 mA

The switch's own cell keeps a single Via2 on each divider stub, which carries
the 0.29 mA within its 0.4 mA.

The wiring still adds resistance that the extraction does not see. The
figures below use the resistances of the process specification (section
Contact & Via Resistances): 9 ohm a cut for Via1 to Via4, 2.2 ohm for
TopVia1, and 110, 88 and 18 mohm/sq for Metal1, Metal2 to Metal5 and
TopMetal1. A cut array counts as its cuts in parallel, and a metal run as its
sheet resistance times its length over its width, from the centre of one cut
field to the next. A plate that takes or gives its current evenly along its
length counts as a third of its end-to-end resistance when fed from one end
and a twelfth when fed from both. Each segment is 24.8 ohm, its heads up to
Metal1 included in the kit's model.

.. list-table::
   :header-rows: 1
   :widths: 58 22 20

   * - Emitter path of one cell, emitter bar to the heads
     - Shared by a row (ohm)
     - Each segment (ohm)
   * - Lower row: Metal2 from the emitter bar, 2.9 um at 14.5 um
     - 0.018
     -
   * - Lower row: Via1 93 and Metal1 to the head contacts
     -
     - 0.097 and 0.015
   * - Upper row: Via2 330 off the emitter bar and the lower bar
     - 0.027
     -
   * - Upper row: Metal3 to the bridges, and the bridges, 3.6 um at 4.5 um
     - 0.012 and 0.071
     -
   * - Upper row: Via2 240 into the upper bar
     - 0.038
     -
   * - Upper row: Metal2 and Metal3 along the upper bar, Via1 96 and Metal1
       to the head contacts
     -
     - 0.010, 0.094 and 0.019

The lower row thus adds 0.018 ohm for both of its segments and 0.111 ohm to
each, the upper row 0.148 and 0.122 ohm. With the two rows in parallel, a
cell's emitter path and its four segments come to 6.270 ohm against 6.200
ohm, so the drawn path adds 0.070 ohm in series with the cell's share of RE.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Return of one cell, heads to the VSS pin
     - Ohm
   * - Via1 96 a column, 0.188 ohm for each of its two segments, and Metal1
       across the bar
     - 0.047 and 0.004
   * - Via2 and Via3 96 each in the island of each column
     - 0.094
   * - Metal4 plate from the islands to the Via4 field
     - 0.010
   * - Via4 248 and TopVia1 51 in the cell's pad
     - 0.036 and 0.043
   * - TopMetal1 pad to the strap
     - 0.014
   * - TopMetal1 strap, 9.8 um at 10 um, shared by both cells
     - 0.018

Each cell's return adds 0.248 ohm, and the strap 0.018 ohm for both.
Referred to the 3.1 ohm of RE, the drawn wiring adds about 0.18 ohm, 0.035
ohm of it in the emitter paths, and the 64 Via1 inside each cell about 0.07
ohm more, 0.25 ohm in all against 0.52 ohm for the single cell.

RE and its VSS return lie under the C2 plates. In ``make extracted``, CN to
VSS rose from 5.9 fF (layout of commit a606921) to 18.0 fF (commit dd63bfd)
and EMITTER to VSS from 3.2 to 37 fF. With the two cells (commit 58f78a5),
CN to VSS is 23.7 fF, EMITTER to VSS 57.7 fF, EMITTER to CN 18.2 fF and BUFC
to VSS 11.4 fF, against 18.0, 37.3, 5.5 and 5.8 fF for the single cell
(layout of commit 6d71a2c). The carrier row of ``signoff run
signoff/stork_core.toml`` still passes at all five corners, with -6.63 dBm
at slow_hot the lowest.
