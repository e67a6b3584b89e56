v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=PIN}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=VSS}
T {predriver} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MPREP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l1 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -480 0 0 {name=l2 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l3 sig_type=std_logic lab=IN_B}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {p 2 um} 40 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -350 0 0 {name=MPREN
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l5 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 -380 0 0 {name=l6 sig_type=std_logic lab=IN_B}
C {devices/lab_pin.sym} 20 -320 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -350 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {n 1 um: a light load on the flip-flop} -60 -300 0 0 0.2 0.2 {}
T {output stage} 160 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MOUTP
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l9 sig_type=std_logic lab=IN_B}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l10 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l11 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l12 sig_type=std_logic lab=VDDD}
T {p 6 um in two fingers} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=MOUTN
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l13 sig_type=std_logic lab=IN_B}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l14 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {n 3 um in two fingers: one cmos gate and 50 ff of wiring in about 120 ps at slow_hot} 140 -300 0 0 0.2 0.2 {}
