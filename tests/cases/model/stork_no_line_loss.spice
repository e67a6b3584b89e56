* the tank wiring of spice/stork.spice at commit 2e89bbc, with .param line_loss taken out
.subckt stork VDD VSS VTUNE RANGE IREF RFOUT
xtank TANK_P TANK_N CTAP tank_inductor
lline_p TP LINE_RP 22p
lline_n TN LINE_RN 22p
kline lline_p lline_n 0.27
rline_p LINE_RP LINE_P {0.0733*line_loss}
rline_n LINE_RN LINE_N {0.0733*line_loss}
lfeed_p LINE_P FEED_P 14p
lfeed_n LINE_N FEED_N 14p
rfeed_p FEED_P TANK_P {0.0457*line_loss}
rfeed_n FEED_N TANK_N {0.0457*line_loss}
cw_tank_p LINE_P VSS 15f
cw_tank_n LINE_N VSS 15f
.ends stork
