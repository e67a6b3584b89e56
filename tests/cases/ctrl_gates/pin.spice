* written by hand: digital_input as 100 ohm from PIN to OUT, with 1 megohm to VSS
.subckt digital_input PIN OUT VDDD VSS
rpass PIN OUT 100
rpull PIN VSS 1meg
.ends
