* the whole prescaler on the tank, div32 loaded as the ratio-select logic will load it
.param whole_prescaler=1

* four flip-flop clock pins of the kit's cells and 20 fF of wiring stand in for that logic
xclock_load1 clock_q1 clock_qn1 xdut.div32 0 vddd clock_load_supply 0 sg13g2_dfrbp_1
xclock_load2 clock_q2 clock_qn2 xdut.div32 0 vddd clock_load_supply 0 sg13g2_dfrbp_1
xclock_load3 clock_q3 clock_qn3 xdut.div32 0 vddd clock_load_supply 0 sg13g2_dfrbp_1
xclock_load4 clock_q4 clock_qn4 xdut.div32 0 vddd clock_load_supply 0 sg13g2_dfrbp_1
vclock_load clock_load_supply vddd 0
cclock_wire xdut.div32 0 20f
