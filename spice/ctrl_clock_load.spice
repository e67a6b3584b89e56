* stork_ctrl's clock pins alone, for the runs of div32 that read no divout: the input inverter of each
* of its 19 flip-flops (sg13g2_dfrbpq_1, n 0.74 um, p 1.12 um) into about 3 fF of its cell. The
* inverters share their input and see the same load, so they run as one of m=19
.subckt ctrl_clock_load CLK VDDD VSS
xclock_n neg CLK VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=19
xclock_p neg CLK VDDD VDDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=19
cneg neg VSS 57f
.ends ctrl_clock_load
