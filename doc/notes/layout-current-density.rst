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
``layout/stork_core.tcl`` draws RE as nine rppd of 8 x 0.5 um in three rows
of three above Q3, with no RD and no CE, and every DC path of the core is
sized with the limits of that section. The buffer paths are drawn for 22 mA,
which covers fast_cold, and the tail for 4 mA. The VSS pin is now a
TopMetal1 strap on the axis at the bottom edge, and EN has two mirrored pins.

The cut counts below were read from the GDS that ``make layout`` writes at
commit 57d3899. A contact bar counts as the square contacts that fit in its
length. The contacts and Via1 inside the kit's HBT cells are the kit's own;
their limit is the device's ICMAX of 3.5 mA an emitter (section npn13g2), 28
mA for Q3. Each RE body carries 2.4 mA against 9.6 mA at 1.2 mA/um (section
Rppd).

.. list-table::
   :header-rows: 1
   :widths: 18 14 26 24 18

   * - Path
     - Current
     - Layer and width
     - Cuts per via level
     - Limit met
   * - Buffer emitter, Q3 to RE
     - 21.8 mA, drawn for 22 mA
     - Metal2 14.5 um from the emitter bar into the lower emitter bar of RE;
       Metal3 plate 14.4 um, 12.0 um past the VSS islands; Metal1 and Metal2
       bars 25.4 um over the heads
     - Via2 210 off the emitter bar and 186 into each emitter bar; Via1 at
       least 28 for each resistor; 23 contacts a head
     - Metal2 29 mA, Metal3 24 mA against the 14.7 mA that passes the
       islands, Via2 74 mA, Via1 11 mA and contacts 6.9 mA against 2.4 mA
   * - Buffer return, RE to the VSS pin
     - 22 mA
     - Metal1 and Metal2 bars 1.3 um; upper VSS strip on Metal2 and Metal3,
       1.7 um each; Metal4 plate 25.4 um with a 6 um spine; Metal5 pad
       14.6 um; TopMetal1 strap 5 um to the pin
     - Via1 at least 28 for each resistor; lower bar 90 Via2 and 90 Via3 in
       three islands; upper strip 159 Via2 and 36 Via3; Via4 210; TopVia1 51
     - Via2 and Via3 36 mA against 14.7 mA, spine 12 mA and its Via3
       14 mA against 7.3 mA, Via4 84 mA, TopVia1 71 mA, TopMetal1 75 mA
   * - Buffer collector, Q3 to the BUFC pin
     - 22 mA
     - Metal1 14.8 um over and below the collector strap; Metal2 to Metal4
       14.5 um down to the pin
     - Via1, Via2 and Via3 105 each in three rows, the top row of Via1 on
       the strap
     - Vias 42 mA, Metal4 29 mA, Metal1 14.8 mA against the 14.7 mA of the
       two lower rows
   * - Tail, Q1 and Q2 emitters to the EN pins
     - 3.75 mA (30 x IREF at 125 uA), drawn for 4 mA
     - Metal3 7.4 um from each emitter, rail 4 um, 1.2 um link under BUFC,
       two pins of 4 um
     - Via2 51 for each emitter
     - Via2 20 mA, Metal3 14.8 mA, rail 8 mA, link 2.4 mA against one
       emitter's 1.9 mA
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
       1 um, rail 4 um, 1.8 um columns beside Q3, then the buffer return
     - Via2 1 at XRBOT and 2 at the pad; Via1 2 onto the line; Via1 to Via3
       33 each in the columns beside Q3
     - Via2 0.4 mA, Via1 0.8 mA, Metal1 1 mA
   * - VDD to RB1 and RB2
     - 6 uA (1.8 mA base of Q1 over a beta of 300)
     - Metal3 line 1 um, Metal2 bars 0.3 um
     - Via2 2, Via1 1 a head
     - Via1 0.4 mA
   * - VBUF to CN through RBUF
     - 73 uA (21.8 mA over a beta of 300)
     - Metal2 0.5 um to the pin; Metal5 into the C2 bottom plate
     - Via1 1 a head; Via2 to Via4 2 each
     - Via1 0.4 mA

The switch's own cell keeps a single Via2 on each divider stub, which carries
the 0.29 mA within its 0.4 mA.

The wiring still adds resistance that the extraction does not see. With the
via and sheet resistances of the process specification (section Contact & Via
Resistances, 9 ohm a cut for Via1 to Via4), the path from the emitter bar of
Q3 to the VSS pin adds about 0.38 ohm to the 2.8 ohm of RE, and the 64 Via1
inside Q3 about 0.14 ohm more, against about 2.5 ohm before.

RE and its VSS return now lie under the C2 plates. In ``make extracted``,
CN to VSS rose from 5.9 fF (layout of commit a606921) to 18.0 fF (commit
dd63bfd) and EMITTER to VSS from 3.2 to 37 fF. The carrier row of
``signoff run signoff/stork_core.toml`` still passes at all five corners.
