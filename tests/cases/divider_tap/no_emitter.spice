* the known stand-in without its emitter node, so that no collector-emitter voltage can be read
.subckt divider_tap TP TN CLKP CLKN VDDD VSS
ctp TP VSS 5f
rtp TP VSS 10k
ctn TN VSS 4f
rtn TN VSS 20k
vclkp CLKP VSS sin(0.9 0.2 12.06g)
vclkn CLKN VSS sin(0.9 0.15 12.06g 0 0 180)
vbp bp VSS 1.1
vbn bn VSS 1.0
rsupply VDDD VSS 1.2k
.ends
