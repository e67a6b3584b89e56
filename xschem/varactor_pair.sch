v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=VC}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -200 0 0 {name=CP
model=cap_cmim
w=\{cap_w\}
l=\{cap_l\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l1 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l2 sig_type=std_logic lab=GP}
T {cap_w x cap_l: about 3 x the varactor at 0.2 v, oxide sees part of the swing} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 -200 0 0 {name=RGP
w=0.5e-6
l=\{gate_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 -230 0 0 {name=l3 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 120 -170 0 0 {name=l4 sig_type=std_logic lab=GP}
T {gate_l: across cp, so it carries only the varactor's share of the swing and loads the tank
about 3 to 20 times less than to vdd; tau near 1 ns on the wide pair} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -200 0 0 {name=MP
l=0.25u
w=\{var_w\}
ng=\{var_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -200 0 0 {name=l5 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 280 -230 0 0 {name=l6 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 280 -170 0 0 {name=l7 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {l 0.25 um: channel q above 10 at 12 ghz; var_w in 1 um fingers, 0.5 um on the fine pair} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 -200 0 0 {name=CN
model=cap_cmim
w=\{cap_w\}
l=\{cap_l\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l9 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l10 sig_type=std_logic lab=GN}
T {mirror of cp} 460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 -200 0 0 {name=RGN
w=0.5e-6
l=\{gate_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l11 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l12 sig_type=std_logic lab=GN}
T {mirror of rgp} 580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 -200 0 0 {name=MN
l=0.25u
w=\{var_w\}
ng=\{var_ng\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 740 -200 0 0 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 780 -230 0 0 {name=l14 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 780 -170 0 0 {name=l15 sig_type=std_logic lab=CTRL}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {mirror of mp} 740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 380 0 0 0 {name=RC
w=1e-6
l=\{ctrl_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l17 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 380 30 0 0 {name=l18 sig_type=std_logic lab=CTRL}
T {1 um wide, ctrl_l: sets the control settling with the 1 kohm feed or the park divider;
the common mode still floats at 24 ghz} 340 60 0 0 0.2 0.2 {}
