* clock load of div32 until the ratio-select logic is placed: the input inverter of the kit's
* sg13g2_dfrbp_1 (n 0.74 um, p 1.12 um) of four flip-flops, each into about 3 fF of its cell,
* and 20 fF of wiring
.subckt clock_load CLK VDD VSS
xclock_n1 neg1 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p1 neg1 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n2 neg2 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p2 neg2 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n3 neg3 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p3 neg3 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
xclock_n4 neg4 CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
xclock_p4 neg4 CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
cneg1 neg1 VSS 3f
cneg2 neg2 VSS 3f
cneg3 neg3 VSS 3f
cneg4 neg4 VSS 3f
cwire CLK VSS 20f
.ends clock_load
