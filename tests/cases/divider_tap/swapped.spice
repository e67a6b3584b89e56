* known stand-in for divider_tap with its sides swapped: 4 fF and 20 kohm on TP, 5 fF and 10 kohm on TN, clocks of 0.15 and 0.2 V
.subckt divider_tap TP TN CLKP CLKN VDDD VSS
ctp TP VSS 4f
rtp TP VSS 20k
ctn TN VSS 5f
rtn TN VSS 10k
vclkp CLKP VSS sin(0.9 0.15 12.06g)
vclkn CLKN VSS sin(0.9 0.2 12.06g 0 0 180)
vemitter emitter VSS 0.2
vbp bp VSS 1.1
vbn bn VSS 1.0
rsupply VDDD VSS 1.2k
.ends
