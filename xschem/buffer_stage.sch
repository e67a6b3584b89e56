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
T {2 kohm: 1/16 of the replica's base feed, and high against cn at 24 ghz} -240 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 40 -200 0 0 {name=Q3A
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l3 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l4 sig_type=std_logic lab=BUFC}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l5 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 60 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {sg13g2_pr/npn13G2.sym} 40 -60 0 0 {name=Q3B
model=npn13G2
spiceprefix=X
Nx=8
}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l11 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 60 -90 0 0 {name=l12 sig_type=std_logic lab=BUFC}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l13 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 60 -60 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {two cells of 8, one each side of the axis: 80 collector contacts, 0.3 ma each up to 24 ma} -20 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RE
w=8e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=8
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l7 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {8 x 25 ohm = 3.1 ohm: each segment the same as the one under the bias replica's emitter, 1/16 of its two in series} 160 -130 0 0 0.2 0.2 {}
