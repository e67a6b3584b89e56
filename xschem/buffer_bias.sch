v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VBUF}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -160 -200 0 0 {name=RT
w=2e-6
l=2.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l2 sig_type=std_logic lab=VBUF}
T {370 ohm: q3 gets 7.6 ma at slow_cold and 16.4 ma at fast_hot} -240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RC
w=1e-6
l=122.49e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=BASE}
T {16 x q3's base feed, heads counted: 31.5 kohm against 1.97 kohm} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 -200 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l5 sig_type=std_logic lab=BASE}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l6 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 emitter against q3's 16, at the same current density} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=RE1
w=8e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l9 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l10 sig_type=std_logic lab=MIDDLE}
C {sg13g2_pr/rppd.sym} 340 -60 0 0 {name=RE2
w=8e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -90 0 0 {name=l11 sig_type=std_logic lab=MIDDLE}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {two of q3's 25 ohm segments in series: 16 x its eight in parallel} 300 10 0 0 0.2 0.2 {}
