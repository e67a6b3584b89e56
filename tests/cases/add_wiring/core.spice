* stork_core cut down to the devices of its rf paths and their neighbours, written by hand for tests/test_add_wiring.py
.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
Xmerged1 xwide_ctrl xwide_gp xwide_ctrl VSS sg13_lv_nmos as=0.7p ad=0.7p ps=5.6u pd=5.6u w=2u l=0.25u pre_layout=0 m=93
Xmerged2 xwide_ctrl xwide_gn xwide_ctrl VSS sg13_lv_nmos as=0.2p ad=0.2p ps=1.2u pd=1.2u w=2u l=0.25u pre_layout=0 m=93
Xmerged3 xfine_xpair_ctrl xfine_xpair_gn xfine_xpair_ctrl VSS sg13_lv_nmos as=0.7p ad=0.7p ps=5.8u pd=5.8u w=2u l=0.25u pre_layout=0 m=18
Xmerged4 xfine_xpair_ctrl xfine_xpair_gp xfine_xpair_ctrl VSS sg13_lv_nmos as=0.2p ad=0.2p ps=1.3u pd=1.3u w=2u l=0.25u pre_layout=0 m=18
Xmerged5 VTUNE RANGE vwide VDD sg13_lv_pmos as=0.86p ad=0.76p ps=5.1u pd=4.4u w=4u l=0.13u pre_layout=0 m=12
X6 TN xfine_xpair_gn cap_cmim l=13.6u w=13.6u
X13 TN b1 cap_cmim l=15u w=15u
X19 xwide_ctrl vwide VSS rppd l=0.5u w=1u
X40 b1 cn cap_cmim l=17u w=17u
X42 TP xwide_gp VSS rppd l=1u w=0.5u
X61 TP VSS cap_cmim l=3u w=3u
X73 b2 cn cap_cmim l=17u w=17u
X76 TP xwide_gp cap_cmim l=27.9u w=27.9u
X104 VDD b2 VSS rppd l=7.5u w=1u b=0
X114 TN xwide_gn VSS rppd l=1u w=0.5u
X134 TN xfine_xpair_gn VSS rppd l=6u w=0.5u
X143 xfine_xpair_ctrl VTUNE VSS rppd l=4.4u w=1u
X154 TP xfine_xpair_gp cap_cmim l=13.6u w=13.6u
X212 TN TP cap_cmim l=9.2u w=9.2u
X215 TP b2 cap_cmim l=15u w=15u
X246 TP xfine_xpair_gp VSS rppd l=6u w=0.5u
X248 VDD b1 VSS rppd l=7.5u w=1u b=0
X273 TN xwide_gn cap_cmim l=27.9u w=27.9u
X274 TP TN cap_cmim l=9.2u w=9.2u
X288 TN VSS cap_cmim l=3u w=3u
Xpair_XQ1 TP b1 EN VSS npn13g2 nx=4
X307 BUFC cn buffer_emitter VSS npn13g2 nx=8
Xpair_XQ2 TN b2 EN VSS npn13g2 nx=4
Cw4 EN TN 1.19322e-15
Cw65 TP xwide_gp 4.5218e-15
Cw201 xwide_ctrl xwide_gn 2.24523e-14
Rfloat0 net_0_665_13_05 0 1e15
.ends stork_core
