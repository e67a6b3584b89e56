v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VBUF}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rsil.sym} -160 -200 0 0 {name=RT
w=1e-6
l=54.5e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l2 sig_type=std_logic lab=VBUF}
T {390 ohm of rsil: 0.57 ma; its temperature rise cancels the resistor corners, so q3 spans 1.8 to 1} -240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RC
w=0.5e-6
l=30.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=BASE}
T {8 x the base feed of q3: same drop, so the ratio holds} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 180 -200 0 0 {name=QB
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 160 -200 0 0 {name=l5 sig_type=std_logic lab=BASE}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l6 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 200 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {1 emitter against 8 in q3, with 9 units of re there: q3 carries about 8.5 times this branch} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 340 -200 0 0 {name=RE
w=1e-6
l=37.8e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l9 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {274 ohm: same i*re as re and rd of q3} 300 -130 0 0 0.2 0.2 {}
