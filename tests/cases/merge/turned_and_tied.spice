* written by hand for test_merge_devices: fingers drawn either way round, and a varactor with drain and source tied
.subckt cell A B G C VSS
X1 A G B VSS sg13_lv_nmos ad=0.2p pd=1u as=0.6p ps=3u w=1u l=0.13u pre_layout=0
X2 B G A VSS sg13_lv_nmos ad=0.4p pd=2u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X3 C G C VSS sg13_lv_nmos ad=0.3p pd=1.5u as=1.1p ps=5.5u w=2u l=0.25u pre_layout=0
X4 C G C VSS sg13_lv_nmos ad=0.3p pd=1.5u as=0 ps=0 w=2u l=0.25u pre_layout=0
.ends cell
