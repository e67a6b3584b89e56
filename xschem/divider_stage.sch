v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -900 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} -400 -880 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} -400 -860 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} -400 -840 0 0 {name=p4 lab=OUTN}
C {devices/iopin.sym} -400 -820 0 0 {name=p5 lab=VDDD}
C {devices/iopin.sym} -400 -800 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -800 0 0 {name=CINP
model=cap_cmim
w=\{cap_w\}
l=\{cap_w\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 0 -830 0 0 {name=l1 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 0 -770 0 0 {name=l2 sig_type=std_logic lab=CKP}
C {sg13g2_pr/cap_cmim.sym} 120 -800 0 0 {name=CINN
model=cap_cmim
w=\{cap_w\}
l=\{cap_w\}
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 120 -830 0 0 {name=l3 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l4 sig_type=std_logic lab=CKN}
C {sg13g2_pr/rppd.sym} 240 -800 0 0 {name=RBP
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -830 0 0 {name=l5 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 240 -770 0 0 {name=l6 sig_type=std_logic lab=CKP}
C {sg13g2_pr/rppd.sym} 360 -800 0 0 {name=RBN
w=0.5e-6
l=10e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 -830 0 0 {name=l7 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 360 -770 0 0 {name=l8 sig_type=std_logic lab=CKN}
C {devices/capa.sym} 480 -800 0 0 {name=CWCKP
m=1
value=2f}
C {devices/lab_pin.sym} 480 -830 0 0 {name=l9 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 480 -770 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 -800 0 0 {name=CWCKN
m=1
value=2f}
C {devices/lab_pin.sym} 600 -830 0 0 {name=l11 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 600 -770 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -600 0 0 {name=RREF
w=0.5e-6
l=\{bias_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -630 0 0 {name=l13 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 0 -570 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {sg13g2_pr/rppd.sym} 120 -600 0 0 {name=RCM
w=0.5e-6
l=\{bias_l*0.8\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 -630 0 0 {name=l15 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 120 -570 0 0 {name=l16 sig_type=std_logic lab=VBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -600 0 0 {name=MREF
l=0.5u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 240 -600 0 0 {name=l17 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 -630 0 0 {name=l18 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 400 -600 0 0 {name=CCM
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 0 {name=l21 sig_type=std_logic lab=VCM}
C {devices/lab_pin.sym} 400 -570 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 520 -600 0 0 {name=CBN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X}
C {devices/lab_pin.sym} 520 -630 0 0 {name=l23 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 520 -570 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 -400 0 0 {name=RLMP
w=2e-6
l=\{load_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 0 -430 0 0 {name=l25 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 0 -370 0 0 {name=l26 sig_type=std_logic lab=QMP}
C {sg13g2_pr/rppd.sym} 120 -400 0 0 {name=RLMN
w=2e-6
l=\{load_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 120 -430 0 0 {name=l27 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 120 -370 0 0 {name=l28 sig_type=std_logic lab=QMN}
C {sg13g2_pr/rppd.sym} 240 -400 0 0 {name=RLSP
w=2e-6
l=\{load_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 240 -430 0 0 {name=l29 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 240 -370 0 0 {name=l30 sig_type=std_logic lab=OUTP}
C {sg13g2_pr/rppd.sym} 360 -400 0 0 {name=RLSN
w=2e-6
l=\{load_l\}
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 360 -430 0 0 {name=l31 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 360 -370 0 0 {name=l32 sig_type=std_logic lab=OUTN}
C {devices/capa.sym} 480 -400 0 0 {name=CWQMP
m=1
value=2f}
C {devices/lab_pin.sym} 480 -430 0 0 {name=l33 sig_type=std_logic lab=QMP}
C {devices/lab_pin.sym} 480 -370 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 600 -400 0 0 {name=CWQMN
m=1
value=2f}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l35 sig_type=std_logic lab=QMN}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 -400 0 0 {name=CWOUTP
m=1
value=4f}
C {devices/lab_pin.sym} 720 -430 0 0 {name=l37 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 720 -370 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 840 -400 0 0 {name=CWOUTN
m=1
value=4f}
C {devices/lab_pin.sym} 840 -430 0 0 {name=l39 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 840 -370 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MDM1
l=0.13u
w=\{data_w\}
ng=\{ceil(data_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l41 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l42 sig_type=std_logic lab=QMN}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l43 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -200 0 0 {name=MDM2
l=0.13u
w=\{data_w\}
ng=\{ceil(data_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l45 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 180 -230 0 0 {name=l46 sig_type=std_logic lab=QMP}
C {devices/lab_pin.sym} 180 -170 0 0 {name=l47 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -200 0 0 {name=MHM1
l=0.13u
w=\{hold_w\}
ng=\{ceil(hold_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -200 0 0 {name=l49 sig_type=std_logic lab=QMN}
C {devices/lab_pin.sym} 340 -230 0 0 {name=l50 sig_type=std_logic lab=QMP}
C {devices/lab_pin.sym} 340 -170 0 0 {name=l51 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -200 0 0 {name=MHM2
l=0.13u
w=\{hold_w\}
ng=\{ceil(hold_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l53 sig_type=std_logic lab=QMP}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l54 sig_type=std_logic lab=QMN}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l55 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 500 -200 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 0 0 0 {name=MCM1
l=0.13u
w=\{clock_w\}
ng=\{ceil(clock_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 60 0 0 0 {name=l57 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l58 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 100 30 0 0 {name=l59 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 100 0 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MCM2
l=0.13u
w=\{clock_w\}
ng=\{ceil(clock_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 380 0 0 0 {name=l61 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l62 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 420 30 0 0 {name=l63 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 420 0 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=MTM
l=0.5u
w=\{tail_w\}
ng=\{8*ceil(tail_w/16u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 200 0 0 {name=l65 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 260 170 0 0 {name=l66 sig_type=std_logic lab=TM}
C {devices/lab_pin.sym} 260 230 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 260 200 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MDS1
l=0.13u
w=\{data_w\}
ng=\{ceil(data_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l69 sig_type=std_logic lab=QMP}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l70 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 720 -170 0 0 {name=l71 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -200 0 0 {name=MDS2
l=0.13u
w=\{data_w\}
ng=\{ceil(data_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l73 sig_type=std_logic lab=QMN}
C {devices/lab_pin.sym} 880 -230 0 0 {name=l74 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 880 -170 0 0 {name=l75 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -200 0 0 {name=MHS1
l=0.13u
w=\{hold_w\}
ng=\{ceil(hold_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -200 0 0 {name=l77 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1040 -230 0 0 {name=l78 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1040 -170 0 0 {name=l79 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=MHS2
l=0.13u
w=\{hold_w\}
ng=\{ceil(hold_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -200 0 0 {name=l81 sig_type=std_logic lab=OUTP}
C {devices/lab_pin.sym} 1200 -230 0 0 {name=l82 sig_type=std_logic lab=OUTN}
C {devices/lab_pin.sym} 1200 -170 0 0 {name=l83 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1200 -200 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 0 0 0 {name=MCS1
l=0.13u
w=\{clock_w\}
ng=\{ceil(clock_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 760 0 0 0 {name=l85 sig_type=std_logic lab=CKN}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l86 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 800 30 0 0 {name=l87 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 800 0 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MCS2
l=0.13u
w=\{clock_w\}
ng=\{ceil(clock_w/2u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l89 sig_type=std_logic lab=CKP}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l90 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l91 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 200 0 0 {name=MTS
l=0.5u
w=\{tail_w\}
ng=\{8*ceil(tail_w/16u)\}
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 920 200 0 0 {name=l93 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 960 170 0 0 {name=l94 sig_type=std_logic lab=TS}
C {devices/lab_pin.sym} 960 230 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 200 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 560 0 0 0 {name=CWMD
m=1
value=1f}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l97 sig_type=std_logic lab=MD}
C {devices/lab_pin.sym} 560 30 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 620 0 0 0 {name=CWMH
m=1
value=1f}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l99 sig_type=std_logic lab=MH}
C {devices/lab_pin.sym} 620 30 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1260 0 0 0 {name=CWSD
m=1
value=1f}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=l101 sig_type=std_logic lab=SD}
C {devices/lab_pin.sym} 1260 30 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1320 0 0 0 {name=CWSH
m=1
value=1f}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l103 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {cap_w square: 22 um is about 0.7 pf, and 0.87 of the pin swing reaches the 32 um clock gates at 12 ghz} -40 -730 0 0 0.2 0.2 {}
T {5.2 kohm to vcm: the coupling corner stays below 0.6 ghz at the smallest cap_w, 6 um} 200 -730 0 0 0.2 0.2 {}
T {wiring: 20 um of metal2 at 0.1 ff/um} 460 -730 0 0 0.2 0.2 {}
T {bias_l: vddd less vbn over rref and rcm sets the reference; rcm at 0.8 of rref puts vcm about 0.3 v above vbn} -40 -530 0 0 0.2 0.2 {}
T {24 um in 2 um fingers in every stage: the later stages' ladders carry the first stage's reference, so their vcm settles within about 1 ns} 220 -530 0 0 0.2 0.2 {}
T {0.15 pf each: hold vcm and vbn against the tails' ripple at twice the clock} 380 -530 0 0 0.2 0.2 {}
T {load_l at w 2 um: a drop near 0.6 v, which the hold pair needs for a loop gain above 1 at every corner} -40 -330 0 0 0.2 0.2 {}
T {latch wiring: 20 um at 0.1 ff/um; the outputs 40 um, with the feedback and the run to the next stage} 460 -330 0 0 0.2 0.2 {}
T {data_w: master tracks when ckp is high; fed from outn, outp, so the slave's output returns inverted} -40 -130 0 0 0.2 0.2 {}
T {hold_w: cross-coupled gain above 1 at half the tail current, so the stage oscillates by itself near its own rate} 300 -130 0 0 0.2 0.2 {}
T {slave: the same pairs, tracking when ckn is high} 680 -130 0 0 0.2 0.2 {}
T {clock_w: wide for a low overdrive, so 0.15 v per side steers the whole tail} 60 70 0 0 0.2 0.2 {}
T {source nodes: 10 um at 0.1 ff/um} 540 70 0 0 0.2 0.2 {}
T {tail_w at l 0.5 um in fingers of at most 2 um: tail_w/24 um x the reference, 1:8 in the first stage to 1:2 in the fourth} 220 270 0 0 0.2 0.2 {}
T {headroom at 1.14 v, -20 c (slow_cold), first stage sizes, from the operating point:
switched latch (clock 0.14 v per side): load drop 0.58 to 0.63 v, data or hold pair 0.32 to 0.39 v,
clock pair 0.06 to 0.07 v, tail 0.11 to 0.12 v
balanced crossing point: load drop 0.28 v, data pair 0.70 v, clock pair 0.08 v, tail 0.08 v
the clock pair and the tail are in triode here, so each tail carries about 5.4 x the reference
instead of 8 x (0.69 ma from 0.127 ma)} -40 360 0 0 0.2 0.2 {}
