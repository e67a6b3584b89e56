* written by hand for tests/test_fixtures.py: the core's schematic level cut down to three blocks, with
* its leaf cells in the same text as build/netlist/stork_core.spice holds them
.subckt stork_core TP TN EN VTUNE RANGE VBUF BUFC VDD VSS
xpair TP TN B1 B2 CN EN VDD VSS core_pair
xfine TP TN VTUNE VDD VSS varactor_fine
xswitch RANGE VTUNE VWIDE VDD VSS range_switch
.ends stork_core

.subckt core_pair TP TN B1 B2 CN EN VDD VSS
XQ1 TP B1 EN VSS npn13G2 Nx=4
XQ2 TN B2 EN VSS npn13G2 Nx=4
XC1A TN B1 cap_cmim w=15e-6 l=15e-6 m=1
XC1B TP B2 cap_cmim w=15e-6 l=15e-6 m=1
XC2A B1 CN cap_cmim w=17e-6 l=17e-6 m=1
XC2B B2 CN cap_cmim w=17e-6 l=17e-6 m=1
.ends

.subckt varactor_fine TP TN VC VDD VSS
xpair TP TN VC VDD VSS varactor_pair var_w=36u var_ng=18 cap_w=13.6u cap_l=13.6u gate_l=16u ctrl_l=15u
.ends varactor_fine

.subckt varactor_pair TP TN VC VDD VSS var_w=186u var_ng=93 cap_w=27.9u cap_l=27.9u gate_l=3u ctrl_l=1.3u
XCP TP GP cap_cmim w={cap_w} l={cap_l} m=1
XRGP VDD GP VSS rppd w=0.5e-6 l={gate_l} m=1 b=0
XMP CTRL GP CTRL VSS sg13_lv_nmos w={var_w} l=0.25u ng={var_ng} m=1
XCN TN GN cap_cmim w={cap_w} l={cap_l} m=1
XRGN VDD GN VSS rppd w=0.5e-6 l={gate_l} m=1 b=0
XMN CTRL GN CTRL VSS sg13_lv_nmos w={var_w} l=0.25u ng={var_ng} m=1
XRC VC CTRL VSS rppd w=0.5e-6 l={ctrl_l} m=1 b=0
.ends

.subckt range_switch RANGE VTUNE VWIDE VDD VSS
XMINVP RANGE_B RANGE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMINVN RANGE_B RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMTUNEN VTUNE RANGE_B VWIDE VSS sg13_lv_nmos w=24u l=0.13u ng=12 m=1
XMTUNEP VWIDE RANGE VTUNE VDD sg13_lv_pmos w=24u l=0.13u ng=12 m=1
.ends
