* varactor_fine: the fine varactor pair, a fifth of the wide one's swing
.subckt varactor_fine TP TN VC VDD VSS
* gate_l 6u and ctrl_l 4.4u: gates and control settle within about 1 ns, the control behind the 1 kohm vtune feed
* var_ng 72: the layout draws 0.5 um fingers, whose gate poly costs little series resistance
xpair TP TN VC VDD VSS varactor_pair var_w=36u var_ng=72 cap_w=13.6u cap_l=13.6u gate_l=6u ctrl_l=4.4u
.ends varactor_fine
