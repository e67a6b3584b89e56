* the whole prescaler and stork_ctrl on the tank, divout into the input of one gate of the kit,
* sg13g2_inv_1 (n 0.74 um, p 1.12 um), and 50 fF
.param whole_prescaler=1
xdivout_load_n divout_load divout 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xdivout_load_p divout_load divout vddd vddd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
cdivout divout 0 50f
