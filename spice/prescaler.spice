* prescaler: the tank's half carrier divided by 32 on vddd

* each stage of the chain at its own sizes

* 12 ghz in (up to 13.5): free-running it divides 11.1 ghz (slow_cold) to 13.9 ghz (fast_hot) worth
* of input, centred on the band; 22 um coupling caps keep 0.87 of the pin swing on the 32 um clock
* pair at 12 ghz; about 2.1 ma at tt
.subckt divider_stage1 INP INN OUTP OUTN VDDD VSS
xstage INP INN OUTP OUTN VDDD VSS divider_stage load_l=5.5u data_w=8u hold_w=6.5u clock_w=32u tail_w=192u bias_l=5u cap_w=22u
.ends divider_stage1

* 6 ghz in: the data and hold pairs of the first stage at half its current; its 6 um clock pair and
* 6 um coupling caps keep the load on the first stage's outputs small, which sets that stage's
* sensitivity at 13.5 ghz; about 1.0 ma at tt. The 12 um loads hold 0.38 v of differential swing
* at slow_hot, where 8 um left the latches too little gain to toggle (20 mV). bias_l 5.75 um
* gives the first stage's reference into the 24 um reference device, 1:4, which halves the
* resistance behind vcm: its clock common mode settles with 0.85 ns (1.3 ns at 11.5 um and 1:8)
.subckt divider_stage2 INP INN OUTP OUTN VDDD VSS
xstage INP INN OUTP OUTN VDDD VSS divider_stage load_l=12u data_w=8u hold_w=6u clock_w=6u tail_w=96u bias_l=5.75u cap_w=6u
.ends divider_stage2

* 3 ghz in: a third of the first stage's current; the hold pair as wide as the data pair slows
* the stage towards its rate; about 0.6 ma at tt, 18 um loads for the same slow_hot margin.
* bias_l 6.5 um at 1:2.7 and 7 um coupling caps, half the charge of 10 um, settle the clock
* common mode with 1.2 ns (3.9 ns before); 0.69 of stage 2's swing reaches the clock pair
.subckt divider_stage3 INP INN OUTP OUTN VDDD VSS
xstage INP INN OUTP OUTN VDDD VSS divider_stage load_l=18u data_w=8u hold_w=8u clock_w=12u tail_w=64u bias_l=6.5u cap_w=7u
.ends divider_stage3

* 1.5 ghz in: about 0.4 ma at tt; 0.19 ma per tail through 3.4 kohm gives 0.53 v of swing per
* side into the ac-coupled cml_to_cmos input at tt, 0.43 v at slow_hot. bias_l 7.5 um at 1:2 and
* 6 um coupling caps settle the clock common mode with 1 ns; at 30 um and 1:8 it took 4 ns, and
* the creeping tail current after power-on moved the converter's delay for tens of nanoseconds
.subckt divider_stage4 INP INN OUTP OUTN VDDD VSS
xstage INP INN OUTP OUTN VDDD VSS divider_stage load_l=26u data_w=8u hold_w=8u clock_w=8u tail_w=48u bias_l=7.5u cap_w=6u
.ends divider_stage4

* tap and the first stage, loaded by the second stage's clock inputs: all that loads the tank and
* kicks back into it, for the rows that need no divided output. AC analysis of the first two stages
* behind the tap at their operating point, tt: each of the second stage's clock inputs takes
* 0.11 mS and 17.2 fF at 6 GHz (differential drive), so 266 ohm and 17.7 fF in series. Against the
* tap with both stages the carrier moves by at most 0.11 MHz (tt, slow_cold, fast_hot, both ranges,
* VTUNE 0.6 V), and the transient costs 0.66 to 0.78 of the CPU (note on the prescaler front's load)
.subckt prescaler_front TP TN VDDD VSS
xtap TP TN CLKP CLKN VDDD VSS divider_tap
xstage1 CLKP CLKN CLK2P CLK2N VDDD VSS divider_stage1
rclock2p CLK2P CLOCK2P 266
cclock2p CLOCK2P VSS 17.7f
rclock2n CLK2N CLOCK2N 266
cclock2n CLOCK2N VSS 17.7f
.ends prescaler_front

.subckt prescaler TP TN DIV32 VDDD VSS
xtap TP TN CLKP CLKN VDDD VSS divider_tap
xstage1 CLKP CLKN CLK2P CLK2N VDDD VSS divider_stage1
xstage2 CLK2P CLK2N CLK3P CLK3N VDDD VSS divider_stage2
xstage3 CLK3P CLK3N CLK4P CLK4N VDDD VSS divider_stage3
xstage4 CLK4P CLK4N CLK5P CLK5N VDDD VSS divider_stage4
xbuffer CLK5P CLK5N DIV32 VDDD VSS cml_to_cmos
.ends prescaler
