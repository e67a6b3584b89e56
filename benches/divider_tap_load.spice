* load of the divider tap: the first stage, loaded by the second, and the third stage's input
.include build/netlist/divider_stage.spice
.include spice/prescaler.spice
xstage1 clkp clkn stage1_p stage1_n vddd 0 divider_stage1
xstage2 stage1_p stage1_n stage2_p stage2_n vddd 0 divider_stage2

* 34 fF per side: the third stage's input network and clock pair at 3 GHz, tt
cstage3p stage2_p 0 34f
cstage3n stage2_n 0 34f

* the symmetric operating point is a metastable state of both latches, so it is tipped
.ic v(stage1_p)={vddd-0.3} v(stage2_p)={vddd-0.3}
