* stork_core: oscillator core, tuning, range switch and buffer

.include spice/varactor_fine.spice

.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
xpair TP TN B1 B2 CN EN VDD VSS core_pair
xwide TP TN VWIDE VDD VSS varactor_pair var_w=162u var_ng=81 cap_w=26u cap_l=26u gate_l=3u ctrl_l=1.3u
xfine TP TN VTUNE VDD VSS varactor_fine
xswitch RANGE VTUNE VWIDE VDD VSS range_switch
xbuf CN VBUF BUFC VSS buffer_stage

* estimated wire loads until the core is drawn
* tank nodes: topmetal2 feed to the inductor and the c1, ct and coupling plates
cw_tp TP VSS 30f
cw_tn TN VSS 30f
* divider nodes; bottom plates of c1 and c2 at 7 aF/um2 included
cw_b1 B1 VSS 8f
cw_b2 B2 VSS 8f
cw_cn CN VSS 12f
cw_en EN VSS 15f
cw_bufc BUFC VSS 10f
* the coupling caps' bottom plates, about 5 fF on each varactor gate, lie inside the pairs and are left to extraction
.ends stork_core
