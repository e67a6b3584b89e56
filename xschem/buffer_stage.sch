v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=CN}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=VBUF}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=BUFC}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=EMITTER}
C {sg13g2_pr/rppd.sym} -160 -200 0 0 {name=RB
w=1e-6
l=7.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l1 sig_type=std_logic lab=VBUF}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l2 sig_type=std_logic lab=CN}
T {2 kohm: well above cn at 24 ghz, 14 mv of base current drop} -240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 -200 0 0 {name=Q3
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l4 sig_type=std_logic lab=BUFC}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l5 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {8 emitters: 7.7 to 19 ma over the corners, near the peak of ft, below icmax} -20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RE
w=8e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=9
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {9 x 25 ohm = 2.8 ohm of rppd: little dc drop, so the mirror keeps its headroom; rppd holds it flat over temperature} 160 -130 0 0 0.2 0.2 {}
