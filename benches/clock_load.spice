* clock load of div32 until the ratio-select logic is placed: the input inverter of the kit's
* sg13g2_dfrbp_1 (n 0.74 um, p 1.12 um) of four flip-flops, each into about 3 fF of its cell,
* and 20 fF of wiring. The four inverters share their input and see the same load, so they run
* as one of m=4 into 12 fF: the same load on div32 with a quarter of the device evaluations
.subckt clock_load CLK VDD VSS
xclock_n neg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=4
xclock_p neg CLK VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=4
cneg neg VSS 12f
cwire CLK VSS 20f
.ends clock_load
