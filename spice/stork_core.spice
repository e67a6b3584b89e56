* stork_core: oscillator core, tuning, range switch and buffer

.include spice/varactor_fine.spice

.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
xpair TP TN B1 B2 CN EN VDD VSS core_pair
* wide pair: 217 fF of swing per side, 8 % of tuning at tt on the extracted core
* gate_l 1u and ctrl_l 0.5u: gates and parked control node settle with about 1 ns at slow_cold
* var_ng 186: the layout draws 1 um fingers, whose gate poly costs little series resistance
xwide TP TN VWIDE VDD VSS varactor_pair var_w=186u var_ng=186 cap_w=27.9u cap_l=27.9u gate_l=1u ctrl_l=0.5u
xfine TP TN VTUNE VDD VSS varactor_fine
xswitch RANGE VTUNE VWIDE VDD VSS range_switch
xbuf CN VBUF BUFC VSS BUFFER_EMITTER buffer_stage
.ends stork_core
