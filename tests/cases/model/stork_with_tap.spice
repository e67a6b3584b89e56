* stork level with both variants of the divided output on the tank nodes
.param whole_prescaler=0
.subckt stork VDD VDDD VSS VTUNE RANGE IREF RFOUT
xcore TP TN EN VTUNE RANGE VBUF BUFC VDD VSS stork_core
rline_p TP LINE_P 0.07
.if (whole_prescaler == 1)
xdivider TP TN DIV32 VDDD VSS prescaler
.else
xdivider TP TN DIV4P DIV4N VDDD VSS prescaler_front
.endif
.ends stork
