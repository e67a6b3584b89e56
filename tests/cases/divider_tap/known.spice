* known stand-in for divider_tap: 5 fF and 10 kohm on TP, 4 fF and 20 kohm on TN, clocks of 0.2 and 0.15 V, 1 mA from VDDD
.subckt divider_tap TP TN CLKP CLKN VDDD VSS
ctp TP VSS 5f
rtp TP VSS 10k
ctn TN VSS 4f
rtn TN VSS 20k
vclkp CLKP VSS sin(0.9 0.2 12.06g)
vclkn CLKN VSS sin(0.9 0.15 12.06g 0 0 180)
vemitter emitter VSS 0.2
vbp bp VSS 1.1
vbn bn VSS 1.0
rsupply VDDD VSS 1.2k
.ends
