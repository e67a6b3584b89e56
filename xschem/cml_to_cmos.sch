v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -280 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -260 0 0 {name=p3 lab=DIV32}
C {devices/iopin.sym} -400 -240 0 0 {name=p4 lab=VDDD}
C {devices/iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -160 -200 0 0 {name=MNR
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l1 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} -140 -230 0 0 {name=l2 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} -140 -170 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -140 -200 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {copy of the first stage, shorted: its threshold, tracking over corners} -220 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -400 0 0 {name=MPR
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l5 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} -140 -370 0 0 {name=l6 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} -140 -430 0 0 {name=l7 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -140 -400 0 0 {name=l8 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 80 -400 0 0 {name=CA
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 80 -430 0 0 {name=l9 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 -370 0 0 {name=l10 sig_type=std_logic lab=GATE_A}
T {37.5 ff: about half of the swing per side reaches the gate, and with ra on stage 4's 3.7 kohm loads the gate bias settles with about 0.6 ns} 20 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 80 -200 0 0 {name=RA
w=0.5e-6
l=11e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l11 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l12 sig_type=std_logic lab=GATE_A}
T {5.7 kohm: the gate droops within a half period at 0.35 ghz, and the duty stays within 1 % of 50} 20 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 -400 0 0 {name=CB
model=cap_cmim
w=5e-6
l=5e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l13 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l14 sig_type=std_logic lab=GATE_B}
T {as ca} 260 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 -200 0 0 {name=RB
w=0.5e-6
l=11e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l15 sig_type=std_logic lab=CENTRE}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l16 sig_type=std_logic lab=GATE_B}
T {as ra} 260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -200 0 0 {name=MNA
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -200 0 0 {name=l17 sig_type=std_logic lab=GATE_A}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l18 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {first stage, held at its own threshold through ra and rb} 500 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -400 0 0 {name=MPA
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l21 sig_type=std_logic lab=GATE_A}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l22 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l23 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l24 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNB
l=0.13u
w=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l25 sig_type=std_logic lab=GATE_B}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l26 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 820 -200 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {as mna, mpa} 740 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MPB
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l29 sig_type=std_logic lab=GATE_B}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l30 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l31 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l32 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MNA2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l33 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1060 -230 0 0 {name=l34 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1060 -170 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {second stage at 0.5 and 1 um, the same load on both sides: light enough that the first stage, about 0.1 v from its threshold at slow_cold, reaches the rails in each half period, so its delay does not follow a drifting gate bias} 980 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -400 0 0 {name=MPA2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l37 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l38 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l39 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l40 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -200 0 0 {name=MNB2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -200 0 0 {name=l41 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1300 -230 0 0 {name=l42 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1300 -170 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1300 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {as mna2, mpa2} 1220 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -400 0 0 {name=MPB2
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1260 -400 0 0 {name=l45 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1300 -370 0 0 {name=l46 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1300 -430 0 0 {name=l47 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1300 -400 0 0 {name=l48 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -200 0 0 {name=MNKA
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -200 0 0 {name=l49 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1540 -230 0 0 {name=l50 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1540 -170 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {keepers at the least width, 0.3 of the second stage: pull a2 and b2 apart, too weak to latch} 1460 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -400 0 0 {name=MPKA
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l53 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1540 -370 0 0 {name=l54 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1540 -430 0 0 {name=l55 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l56 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -200 0 0 {name=MNKB
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -200 0 0 {name=l57 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1780 -230 0 0 {name=l58 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1780 -170 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -400 0 0 {name=MPKB
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l61 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1780 -370 0 0 {name=l62 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1780 -430 0 0 {name=l63 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1780 -400 0 0 {name=l64 sig_type=std_logic lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MN3
l=0.13u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l65 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l66 sig_type=std_logic lab=DIV32}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {driver: 30 ff of clock pins and wiring in about 85 ps at slow_cold} 1940 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MP3
l=0.13u
w=8u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l69 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l70 sig_type=std_logic lab=DIV32}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l71 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l72 sig_type=std_logic lab=VDDD}
C {devices/capa.sym} 80 100 0 0 {name=CW1
m=1
value=2f
}
C {devices/lab_pin.sym} 80 70 0 0 {name=l73 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 80 130 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {20 um of metal2 at 0.1 ff/um} 20 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 320 100 0 0 {name=CW2
m=1
value=2f
}
C {devices/lab_pin.sym} 320 70 0 0 {name=l75 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 320 130 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {as cw1} 260 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 100 0 0 {name=CW3
m=1
value=1f
}
C {devices/lab_pin.sym} 560 70 0 0 {name=l77 sig_type=std_logic lab=GATE_A}
C {devices/lab_pin.sym} 560 130 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {10 um of metal1} 500 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 100 0 0 {name=CW4
m=1
value=1f
}
C {devices/lab_pin.sym} 800 70 0 0 {name=l79 sig_type=std_logic lab=GATE_B}
C {devices/lab_pin.sym} 800 130 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {10 um of metal1} 740 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1040 100 0 0 {name=CW5
m=1
value=1f
}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l81 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l82 sig_type=std_logic lab=VSS}
T {10 um of metal1} 980 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1280 100 0 0 {name=CW6
m=1
value=1f
}
C {devices/lab_pin.sym} 1280 70 0 0 {name=l83 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 1280 130 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {10 um of metal1} 1220 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 100 0 0 {name=CW7
m=1
value=1f
}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l85 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {10 um of metal1} 1460 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 1760 100 0 0 {name=CW8
m=1
value=1f
}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l87 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1760 130 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {10 um of metal1} 1700 170 0 0 0.2 0.2 {}
