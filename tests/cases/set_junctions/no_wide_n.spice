* stork_core, extracted by Magic
.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
Xmerged1 xwide_ctrl xwide_gp xwide_ctrl VSS sg13_lv_nmos as=0.568p ad=0.568p ps=6.1u pd=6.1u w=1u l=0.25u pre_layout=0 m=186
Xmerged3 xfine_xpair_ctrl xfine_xpair_gp xfine_xpair_ctrl VSS sg13_lv_nmos as=0.0967p ad=0.0967p ps=0.5u pd=0.5u w=0.5u l=0.25u pre_layout=0 m=72
Xmerged4 xfine_xpair_ctrl xfine_xpair_gn xfine_xpair_ctrl VSS sg13_lv_nmos as=1.197p ad=1.197p ps=5.68u pd=5.68u w=0.5u l=0.25u pre_layout=0 m=72
Xmerged5 VTUNE RANGE_B vwide VSS sg13_lv_nmos as=0.86p ad=0.76p ps=5.1u pd=4.38u w=4u l=0.13u pre_layout=0 m=12
X76 TP xwide_gp cap_cmim l=27.9u w=27.9u
Cw1 xwide_ctrl VSS 1.5f
.ends stork_core
