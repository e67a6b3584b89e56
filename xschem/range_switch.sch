v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -600 0 0 {name=p1 lab=RANGE}
C {devices/iopin.sym} -300 -580 0 0 {name=p2 lab=VTUNE}
C {devices/iopin.sym} -300 -560 0 0 {name=p3 lab=VWIDE}
C {devices/iopin.sym} -300 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -520 0 0 {name=p5 lab=VSS}
T {range select} -20 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MPULL
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {l 10 um: under 1 ua, an open pin reads low} -60 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -450 0 0 {name=MINVP
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l5 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l7 sig_type=std_logic lab=RANGE_B}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {static inverter: twice the nmos width} 160 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -350 0 0 {name=MINVN
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l9 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 220 -380 0 0 {name=l10 sig_type=std_logic lab=RANGE_B}
C {devices/lab_pin.sym} 220 -320 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 -350 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {small: drives four gates} 160 -300 0 0 0.2 0.2 {}
T {vtune to vwide, range low} 380 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MTUNEN
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l13 sig_type=std_logic lab=RANGE_B}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l14 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l15 sig_type=std_logic lab=VWIDE}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {48 um in 4 um fingers: 307 ohm at VPARK and 776 ohm at 0.6 V, where both devices are near threshold, slow, cold} 360 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MTUNEP
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l17 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l18 sig_type=std_logic lab=VTUNE}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l19 sig_type=std_logic lab=VWIDE}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {48 um: carries vtune near 1.0 v} 560 -340 0 0 0.2 0.2 {}
T {vpark to vwide, range high} 780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -400 0 0 {name=MPARKN
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l21 sig_type=std_logic lab=RANGE}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l22 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l23 sig_type=std_logic lab=VWIDE}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {same as the vtune gate: the parked control node settles through it} 760 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MPARKP
l=0.13u
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l25 sig_type=std_logic lab=RANGE_B}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l26 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l27 sig_type=std_logic lab=VWIDE}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {same as the vtune gate} 960 -340 0 0 0.2 0.2 {}
T {park voltage} -20 -220 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RTOP
w=2e-6
l=6.38e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -130 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 -70 0 0 {name=l30 sig_type=std_logic lab=VDIV}
T {0.86 kohm: about 0.55 ma, so the parked control node settles with about 1 ns} -40 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -100 0 0 {name=RBOT
w=2e-6
l=9.3e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l31 sig_type=std_logic lab=VDIV}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {1.21 kohm sets vpark near 0.71 v: fine range centred on 24.125 ghz at typical, extracted} 160 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RFILT
w=2e-6
l=0.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l33 sig_type=std_logic lab=VDIV}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l34 sig_type=std_logic lab=VPARK}
T {shortest rppd, 100 ohm: filter with cfilt near 500 mhz, little series resistance} 360 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=CFILT
model=cap_cmim
w=18e-6
l=18e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 0 {name=l35 sig_type=std_logic lab=VPARK}
C {devices/lab_pin.sym} 600 -70 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {0.49 pf: tau near 0.3 ns with 0.6 kohm} 560 -30 0 0 0.2 0.2 {}
