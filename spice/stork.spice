* stork: 24 GHz push-push vco

.include spice/inductors.spice
.include spice/stork_core.spice

.subckt stork VDD VSS VTUNE RANGE IREF RFOUT
xcore TP TN EN VTUNE RANGE VBUF BUFC VDD VSS stork_core
xtank TP TN VDD tank_inductor
xload VDD BUFC load_inductor
xtail IREF EN VSS tail_mirror
xbias VBUF VDD VSS buffer_bias
xout BUFC RFOUT VSS output_network

* estimated wire loads: tank feed on topmetal2, output line to the pad
cw_tank_p TP VSS 15f
cw_tank_n TN VSS 15f
cw_rfout RFOUT VSS 20f
.ends stork
