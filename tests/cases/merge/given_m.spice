* written by hand for test_merge_devices: a finger that already carries m
.subckt cell D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0 m=2
X2 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
.ends cell
