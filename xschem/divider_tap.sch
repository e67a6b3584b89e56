v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=CLKP}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=CLKN}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -200 -200 0 0 {name=CCP
model=cap_cmim
w=1.8e-6
l=1.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -200 -230 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -200 -170 0 0 {name=l2 sig_type=std_logic lab=BP}
T {5.2 ff: the tank sees 4.7 to 5.2 ff and 0.035 ms a side with the base behind it, and the base swings 0.3 of the tank} -260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CCN
model=cap_cmim
w=1.8e-6
l=1.8e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l3 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l4 sig_type=std_logic lab=BN}
T {same as ccp} -60 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RBP
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l5 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l6 sig_type=std_logic lab=BP}
T {10 kohm: the base feed shunts little of the base node at 12 ghz} 140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RBN
w=0.5e-6
l=19e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l7 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l8 sig_type=std_logic lab=BN}
T {same as rbp} 340 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -200 0 0 {name=QP
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l9 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l10 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l11 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {one emitter: least base capacitance at 0.45 ma} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 800 -200 0 0 {name=QN
model=npn13G2
spiceprefix=X
Nx=1
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l13 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l14 sig_type=std_logic lab=CLKP}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l15 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {same as qp} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -200 0 0 {name=RLP
w=2e-6
l=3.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l17 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l18 sig_type=std_logic lab=CLKP}
T {about 480 ohm: 0.18 v peak at slow, cold against base-collector 0.49 v at 0.5 v input, fast, cold} 940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -200 0 0 {name=RLN
w=2e-6
l=3.4e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l19 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l20 sig_type=std_logic lab=CLKN}
T {same as rlp} 1140 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 100 0 0 {name=RT
w=1e-6
l=7e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -200 70 0 0 {name=l21 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -200 130 0 0 {name=l22 sig_type=std_logic lab=VBB}
T {1.9 kohm: the bases sit 0.21 to 0.27 v below vddd, and the drop grows with the tail current} -260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RR
w=1e-6
l=18e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 70 0 0 {name=l23 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 0 130 0 0 {name=l24 sig_type=std_logic lab=GATE}
T {4.7 kohm: 0.13 ma of reference at typical} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 100 0 0 {name=CD
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 70 0 0 {name=l25 sig_type=std_logic lab=VBB}
C {devices/lab_pin.sym} 200 130 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {150 ff: holds the base bias at rf} 140 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MR
l=0.5u
w=60u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 100 0 0 {name=l27 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 70 0 0 {name=l28 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 420 130 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 100 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {reference device, 1:8 of the tail} 340 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MT
l=0.5u
w=480u
ng=96
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 100 0 0 {name=l31 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 620 70 0 0 {name=l32 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 620 130 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {w/l 960: the emitter sits at 0.05 to 0.11 v dc, so the tail runs in triode until the swing lifts it} 540 170 0 0 0.2 0.2 {}
C {devices/capa.sym} -200 400 0 0 {name=CWTP
m=1
value=1f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} -200 370 0 0 {name=l35 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} -200 430 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {top plate and 8 um lead of topmetal1 from the tank line} -260 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 400 0 0 {name=CWTN
m=1
value=1f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 0 370 0 0 {name=l37 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 0 430 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {same as cwtp} -60 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 400 0 0 {name=CWBP
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 200 370 0 0 {name=l39 sig_type=std_logic lab=BP}
C {devices/lab_pin.sym} 200 430 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {bottom plate of metal5 and 5 um of metal2 to the base} 140 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 400 0 0 {name=CWBN
m=1
value=1.5f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 400 370 0 0 {name=l41 sig_type=std_logic lab=BN}
C {devices/lab_pin.sym} 400 430 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {same as cwbp} 340 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 400 0 0 {name=CWCP
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 600 370 0 0 {name=l43 sig_type=std_logic lab=CLKP}
C {devices/lab_pin.sym} 600 430 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {20 um of metal2 at 0.1 ff/um to the first stage} 540 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=CWCN
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 sig_type=std_logic lab=CLKN}
C {devices/lab_pin.sym} 800 430 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {same as cwcp} 740 470 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 400 0 0 {name=CWE
m=1
value=2f
footprint=1206
device="ceramic capacitor"
}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l47 sig_type=std_logic lab=EMITTER}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {emitter strap to the tail} 940 470 0 0 0.2 0.2 {}
