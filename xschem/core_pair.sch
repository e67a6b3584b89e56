v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {4 emitters: the 3 mA tail switches through each, under 1 mA per emitter} 440 -240 0 0 0.2 0.2 {}
T {mirror of q1} 620 -240 0 0 0.2 0.2 {}
T {c1 15 x 15 um, 338 fF: with c2 and cpi sets the base swing near 0.42 of the tank swing} 30 -560 0 0 0.2 0.2 {}
T {c2 17 x 17 um, 434 fF: large against the buffer input, so cn keeps most of the base carrier} 30 -110 0 0 0.2 0.2 {}
T {rb 2 kohm: 100 times the divider impedance, and a 1.4 ns bias time constant against rectified base current} 30 -360 0 0 0.2 0.2 {}
T {ct two 8.2 x 8.2 um halves, 101 fF each way: fixed tank capacitance that loads the differential mode only} 480 -680 0 0 0.2 0.2 {}
T {cg 3 x 3 um, 14 fF to ground: trims the common-mode resonance with the decoupling and feed in place} 480 -640 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -760 0 0 {name=p1 lab=TP}
C {devices/iopin.sym} 40 -740 0 0 {name=p2 lab=TN}
C {devices/iopin.sym} 40 -720 0 0 {name=p3 lab=B1}
C {devices/iopin.sym} 40 -700 0 0 {name=p4 lab=B2}
C {devices/iopin.sym} 40 -680 0 0 {name=p5 lab=CN}
C {devices/iopin.sym} 40 -660 0 0 {name=p6 lab=EN}
C {devices/iopin.sym} 40 -640 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} 40 -620 0 0 {name=p8 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 -300 0 0 {name=Q1
model=npn13G2
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l1 lab=TP}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l2 lab=B1}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l3 lab=EN}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 -300 0 1 {name=Q2
model=npn13G2
spiceprefix=X
Nx=4
}
C {devices/lab_pin.sym} 780 -330 0 0 {name=l5 lab=TN}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l6 lab=B2}
C {devices/lab_pin.sym} 780 -270 0 0 {name=l7 lab=EN}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 250 -450 0 0 {name=C1A
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -480 0 0 {name=l9 lab=TN}
C {devices/lab_pin.sym} 250 -420 0 0 {name=l10 lab=B1}
C {sg13g2_pr/cap_cmim.sym} 950 -450 0 0 {name=C1B
model=cap_cmim
w=15e-6
l=15e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -480 0 1 {name=l11 lab=TP}
C {devices/lab_pin.sym} 950 -420 0 1 {name=l12 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 250 -150 0 0 {name=C2A
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 250 -180 0 0 {name=l13 lab=B1}
C {devices/lab_pin.sym} 250 -120 0 0 {name=l14 lab=CN}
C {sg13g2_pr/cap_cmim.sym} 950 -150 0 0 {name=C2B
model=cap_cmim
w=17e-6
l=17e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 950 -180 0 1 {name=l15 lab=B2}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l16 lab=CN}
C {sg13g2_pr/rppd.sym} 150 -300 0 0 {name=RB1
w=1e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 150 -330 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 150 -270 0 0 {name=l18 lab=B1}
C {sg13g2_pr/rppd.sym} 1050 -300 0 0 {name=RB2
w=1e-6
l=7.5e-6
model=rppd
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1050 -330 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1050 -270 0 1 {name=l20 lab=B2}
C {sg13g2_pr/cap_cmim.sym} 560 -560 0 0 {name=CTA
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 560 -590 0 0 {name=l21 lab=TP}
C {devices/lab_pin.sym} 560 -530 0 0 {name=l22 lab=TN}
C {sg13g2_pr/cap_cmim.sym} 640 -560 0 0 {name=CTB
model=cap_cmim
w=8.2e-6
l=8.2e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -590 0 1 {name=l23 lab=TN}
C {devices/lab_pin.sym} 640 -530 0 1 {name=l24 lab=TP}
C {sg13g2_pr/cap_cmim.sym} 440 -560 0 0 {name=CGP
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -590 0 0 {name=l25 lab=TP}
C {devices/lab_pin.sym} 440 -530 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 760 -560 0 0 {name=CGN
model=cap_cmim
w=3e-6
l=3e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 760 -590 0 1 {name=l27 lab=TN}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l28 lab=VSS}
