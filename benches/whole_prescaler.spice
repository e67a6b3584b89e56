* the whole prescaler on the tank, div32 loaded as the ratio-select logic will load it
.param whole_prescaler=1

* that logic's clock pins: the input inverter of the kit's sg13g2_dfrbp_1 (n 0.74 um, p 1.12 um)
* of four flip-flops, each into about 3 fF of its cell, and 20 fF of wiring
xclock_n1 clock_neg1 xdut.div32 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p1 clock_neg1 xdut.div32 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n2 clock_neg2 xdut.div32 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p2 clock_neg2 xdut.div32 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n3 clock_neg3 xdut.div32 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p3 clock_neg3 xdut.div32 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n4 clock_neg4 xdut.div32 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p4 clock_neg4 xdut.div32 vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1
cclock_neg1 clock_neg1 0 3f
cclock_neg2 clock_neg2 0 3f
cclock_neg3 clock_neg3 0 3f
cclock_neg4 clock_neg4 0 3f
cclock_wire xdut.div32 0 20f
