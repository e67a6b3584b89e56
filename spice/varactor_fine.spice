* varactor_fine: the fine varactor pair, a fifth of the wide one's swing
.subckt varactor_fine TP TN VC VDD VSS
xpair TP TN VC VDD VSS varactor_pair var_w=28u var_ng=14 cap_w=12u cap_l=12u gate_l=16u ctrl_l=15u
.ends varactor_fine
