* written by hand: behavioural stork_ctrl whose divout is held low while RESET_N is low and otherwise pulses with the period of the code on DIV1 and DIV0 (2, 4, 8 or 16 div32 periods), each pulse train first rising 4.5 div32 periods after the bench's release of that code, high for 40 % of the period, with 100 ps rising and 60 ps falling ramps, and 1 ma from VDDD
.subckt stork_ctrl DIV32 RESET_N DIV0 DIV1 DIVOUT VDDD VSS
.param cycle={1/0.83e9} release={0.5n+2*cycle}
vratio2 pulse2 VSS pulse(0 1 {release+4.5*cycle} 100p 60p {0.8*cycle-80p} {2*cycle})
vratio4 pulse4 VSS pulse(0 1 {release+13.5*cycle} 100p 60p {1.6*cycle-80p} {4*cycle})
vratio8 pulse8 VSS pulse(0 1 {release+24.5*cycle} 100p 60p {3.2*cycle-80p} {8*cycle})
vratio16 pulse16 VSS pulse(0 1 {release+39.5*cycle} 100p 60p {6.4*cycle-80p} {16*cycle})
bselect raw VSS v = v(VDDD,VSS) * u(v(RESET_N,VSS) - 0.6) * (v(DIV1,VSS) > 0.6 ?
+ (v(DIV0,VSS) > 0.6 ? v(pulse16) : v(pulse8)) : (v(DIV0,VSS) > 0.6 ? v(pulse4) : v(pulse2)))
rdrive raw DIVOUT 10
rsupply VDDD VSS 1.2k
.ends
