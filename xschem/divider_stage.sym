v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @load_l=2u @data_w=16u @hold_w=10u @clock_w=16u @tail_w=32u @bias_l=8u @cap_w=10u @symname load_l=@load_l data_w=@data_w hold_w=@hold_w clock_w=@clock_w tail_w=@tail_w bias_l=@bias_l cap_w=@cap_w"
template="name=x1 load_l=2u data_w=16u hold_w=10u clock_w=16u tail_w=32u bias_l=8u cap_w=10u"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {INP} -55 -25 0 0 0.2 0.2 {}
T {INN} -55 15 0 0 0.2 0.2 {}
T {OUTP} 20 -25 0 0 0.2 0.2 {}
T {OUTN} 20 15 0 0 0.2 0.2 {}
T {VDDD} 5 -58 0 0 0.2 0.2 {}
T {VSS} 5 45 0 0 0.2 0.2 {}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} 65 -75 0 0 0.2 0.2 {}
