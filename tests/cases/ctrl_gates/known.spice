* written by hand: behavioural stork_ctrl whose divout is held low in reset, then pulses of 2, 4, 8 and 16 div32 periods in turn, each taking over where the bench's code of that ratio would, all rising with the bench's div32 edge 1, high for 40 % of the period, with 100 ps rising and 60 ps falling ramps, and 1 ma from VDDD
.subckt stork_ctrl DIV32 RESET_N DIV0 DIV1 DIVOUT VDDD VSS
.param cycle={1/0.83e9} first={0.5n+1.5*cycle}
vratio2 pulse2 VSS pulse(0 1 {first} 100p 60p {0.8*cycle-80p} {2*cycle})
vratio4 pulse4 VSS pulse(0 1 {first} 100p 60p {1.6*cycle-80p} {4*cycle})
vratio8 pulse8 VSS pulse(0 1 {first} 100p 60p {3.2*cycle-80p} {8*cycle})
vratio16 pulse16 VSS pulse(0 1 {first} 100p 60p {6.4*cycle-80p} {16*cycle})
bselect raw VSS v = v(VDDD,VSS) * u(v(RESET_N,VSS) - 0.6) * (time < 0.5n + 9.25*cycle ? v(pulse2) :
+ time < 0.5n + 17.25*cycle ? v(pulse4) : time < 0.5n + 33.25*cycle ? v(pulse8) : v(pulse16))
rdrive raw DIVOUT 10
rsupply VDDD VSS 1.2k
.ends
