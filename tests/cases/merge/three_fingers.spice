* written by hand for test_merge_devices: three fingers of one device, the shared source area on the last
.subckt cell D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0 ps=0 w=1u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0 ps=0 w=1u l=0.13u pre_layout=0
X3 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.9p ps=4.8u w=1u l=0.13u pre_layout=0
X4 D VSS cap_cmim l=5u w=5u
.ends cell
