* written by hand for test_merge_devices: a drain whose area magic put on another device
.subckt cell D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0 pd=0 as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
X2 D G S VSS sg13_lv_nmos ad=0 pd=0 as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
.ends cell
