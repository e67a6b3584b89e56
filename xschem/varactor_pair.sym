v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @var_w=186u @var_ng=186 @cap_w=27.9u @cap_l=27.9u @gate_l=1u @ctrl_l=0.5u @symname var_w=@var_w var_ng=@var_ng cap_w=@cap_w cap_l=@cap_l gate_l=@gate_l ctrl_l=@ctrl_l"
template="name=x1 var_w=186u var_ng=186 cap_w=27.9u cap_l=27.9u gate_l=1u ctrl_l=0.5u"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=TP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VC dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {TP} -55 -45 0 0 0.2 0.2 {}
T {TN} -55 -5 0 0 0.2 0.2 {}
T {VC} -55 35 0 0 0.2 0.2 {}
T {VDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 -20 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
