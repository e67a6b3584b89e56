* written by hand for tests/test_fixtures.py: capacitors of an extracted core in the naming of Magic's
* extraction, with a net inside a block named by its instance path joined with underscores and
* floating metal named net_ and its position
.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
Xpair_XQ1 TP b1 EN VSS npn13g2 nx=4
X75 TP xfine_xpair_gp cap_cmim l=13.6u w=13.6u
Cw0 TN TP 1.7558e-14
Cw1 TP VSS 2.02018e-14
Cw2 TN VDD 3.84169e-15
Cw3 RANGE VSS 1.20744e-14
Cw4 TP b2 2.20085e-15
Cw5 TN xfine_xpair_gn 1.54286e-15
Cw6 cn b1 3.1e-16
Cw7 RANGE xswitch_range_b 6.62037e-15
Cw8 TP xswitch_range_b 2.394e-17
Cw9 EN net_26_975_6_18 5.83e-18
Cw10 TN net_n27_975_6_18 1.116e-17
.ends
