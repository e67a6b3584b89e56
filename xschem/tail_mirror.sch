v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=IREF}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=EN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/rppd.sym} -200 -200 0 0 {name=RS
w=1e-6
l=2.8e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 sig_type=std_logic lab=GATE}
T {about 0.8 kohm: trims the reference drain to 0.18 v} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -200 0 0 {name=MS
l=0.5u
w=160u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l3 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l4 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l5 sig_type=std_logic lab=REF_DRAIN}
C {devices/lab_pin.sym} 0 -200 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {8x the reference: vgs 0.1 v below it, tracks over corners} -80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MR
l=0.5u
w=20u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l7 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l8 sig_type=std_logic lab=REF_DRAIN}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {unit of the 1:30 mirror, l 0.5 um against dibl} 100 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 -200 0 0 {name=MTA
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l11 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 380 -230 0 0 {name=l12 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 380 -170 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=MTB
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l15 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l16 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -200 0 0 {name=MTC
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l19 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l20 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 -200 0 0 {name=MTD
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -200 0 0 {name=l23 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l24 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -200 0 0 {name=MTE
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 860 -230 0 0 {name=l28 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 860 -170 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 -200 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -200 0 0 {name=MTF
l=0.5u
w=100u
ng=20
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l31 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 980 -230 0 0 {name=l32 sig_type=std_logic lab=EN}
C {devices/lab_pin.sym} 980 -170 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {6 x 5 units: 3 ma, the core swing stays near 0.4 v at fast_hot; w/l 1200 keeps the gate charge for 100 ua within 20 ns} 340 -130 0 0 0.2 0.2 {}
