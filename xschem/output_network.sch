v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 x 10 um, 150 fF: with the 300 pH load it lifts 50 ohm to about 90 ohm at the collector} 240 -260 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -300 0 0 {name=p1 lab=BUFC}
C {devices/iopin.sym} 40 -280 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} 40 -260 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -200 0 0 {name=CO
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 lab=BUFC}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 lab=RFOUT}
