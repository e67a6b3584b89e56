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
l=2.72e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l2 sig_type=std_logic lab=VBUF}
T {390 ohm of rppd: about 0.55 ma, rising with temperature as vbe falls} -240 -130 0 0 0.2 0.2 {}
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
T {1 emitter against 8 in q3: q3 carries 15 to 35 times this branch} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 340 -200 0 0 {name=RE
w=1e-6
l=0.6e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l9 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {225 ohm of rppd against 2.8 ohm under q3: the drop it leaves over re sets q3 near the peak of its ft} 300 -130 0 0 0.2 0.2 {}
