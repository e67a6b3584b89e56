* written by hand for test_merge_devices: a second subcircuit after the first
.subckt cell D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
.ends cell
.subckt other D G S VSS
X1 D G S VSS sg13_lv_nmos ad=0.3p pd=1.6u as=0.3p ps=1.6u w=1u l=0.13u pre_layout=0
.ends other
