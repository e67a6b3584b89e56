* varactor_fine: the fine varactor pair, a fifth of the wide one's swing
.subckt varactor_fine TP TN VC VDD VSS
xpair TP TN VC VDD VSS varactor_pair var_w=36u var_ng=18 cap_w=13.6u cap_l=13.6u gate_l=16u ctrl_l=15u
.ends varactor_fine
