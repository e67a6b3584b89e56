v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=PIN}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=VDDD}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=VSS}
T {pull-down} -40 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MPULL
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {0.15 x 10 um, always on: under 1 ua, so an open pin reads low} -60 -340 0 0 0.2 0.2 {}
T {input inverters} 160 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MINP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l5 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l6 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l7 sig_type=std_logic lab=PIN_B}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l8 sig_type=std_logic lab=VDDD}
T {p 1 um} 240 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=MINN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l9 sig_type=std_logic lab=PIN}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l10 sig_type=std_logic lab=PIN_B}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {n 0.5 um} 240 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -450 0 0 {name=MOUTP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -450 0 0 {name=l13 sig_type=std_logic lab=PIN_B}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l14 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 420 -420 0 0 {name=l15 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -450 0 0 {name=l16 sig_type=std_logic lab=VDDD}
T {p 1 um} 440 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -350 0 0 {name=MOUTN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l17 sig_type=std_logic lab=PIN_B}
C {devices/lab_pin.sym} 420 -380 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 -350 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {n 0.5 um: the second inverter gives out the pin's level} 360 -300 0 0 0.2 0.2 {}
