* stork level whose tank feed inductors are missing
.subckt stork VDD VSS VTUNE RANGE IREF RFOUT
lline_p TP LINE_P 22p
lline_n TN LINE_N 22p
kline lline_p lline_n 0.27
cw_tank_p LINE_P VSS 15f
cw_tank_n LINE_N VSS 15f
.ends stork
