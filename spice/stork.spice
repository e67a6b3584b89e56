* stork: 24 GHz push-push vco

.include spice/inductors.spice
.include spice/stork_core.spice
.include spice/prescaler.spice
.include spice/ctrl_clock_load.spice

* loop inductance from EN through the tail drains and VSS back to the tank decoupling
* the tail's output devices sit under EN with their VSS strapped to the decoupling: 60 um of
* 20 um metal1 strap 8 um under the collector feeds at 0.5 pH/um, plus 10 pH in the tail's fingers
.param lloop=40p

* 1 puts the whole prescaler on the tank; 0 keeps its tap and first stage, loaded by the second
* stage's clock inputs, which are what loads the tank and kicks back into it, for the rows that
* need no divided output
.param whole_prescaler=0

* with the whole prescaler, 1 puts stork_ctrl's synthesised cells and its pin cells on div32, and 0
* the input stage of their clock pins alone, for the runs that read no divout: the cells cost about
* five times the rest of the circuit in a transient. The pin cells come with the logic, so every
* other run sees the pins' sources alone
.param ctrl_logic=1

* scale of the tank line, feed and centre-tap loss below; the tolerance rows take it to 2
.param line_loss=1

* one decoupling unit: cap_cmim with its wiring
* 15 um of 20 um topmetal1 strap at 0.4 pH/um and the via stack to the metal1 plane (4 pH)
.subckt decap_unit VDD VSS
lwire VDD plate 10p
xcap plate VSS cap_cmim w=41u l=41u
.ends decap_unit

* damping unit: 2.5 pF behind about 18 ohm of rsil
* four in parallel damp the ring of the supply wiring with the decoupling near 1.3 GHz
.subckt damping_unit VDD VSS
xres VDD plate VSS rsil w=2u l=4.5u b=0
xcap plate VSS cap_cmim w=41u l=41u
.ends damping_unit

* centre-tap decoupling: 8 x 2.5 pF where the centre-tap line meets the core, and the damping
.subckt decoupling_tank VDD VSS
xdamp1 VDD VSS damping_unit
xdamp2 VDD VSS damping_unit
xdamp3 VDD VSS damping_unit
xdamp4 VDD VSS damping_unit
x1 VDD VSS decap_unit
x2 VDD VSS decap_unit
x3 VDD VSS decap_unit
x4 VDD VSS decap_unit
x5 VDD VSS decap_unit
x6 VDD VSS decap_unit
x7 VDD VSS decap_unit
x8 VDD VSS decap_unit
.ends decoupling_tank

* prescaler decoupling on vddd, so that the dividers' switching stays off the tank's: 2.5 pF plain
* and 2.5 pF behind the damping unit's rsil, because 5 pF of plain mim on the 0.5 nH feed rings
* near 3.1 GHz, the second stage's output rate, with a q of about 100
.subckt decoupling_digital VDDD VSS
x1 VDDD VSS decap_unit
xdamp VDDD VSS damping_unit
.ends decoupling_digital

* load decoupling: 4 x 2.5 pF beside the load inductor
.subckt decoupling_load VDD VSS
x1 VDD VSS decap_unit
x2 VDD VSS decap_unit
x3 VDD VSS decap_unit
x4 VDD VSS decap_unit
.ends decoupling_load

* load feed: 30 ohm of rppd, six heads wide for 20 mA; the collector drops with the buffer
* current, so the fast corners, where that current is highest, keep their vce low into a vswr 2 load
.subckt load_feed VDD FEED VSS
xres VDD FEED VSS rppd w=4u l=2.52u m=6 b=0
.ends load_feed

.subckt stork VDD VDDD VSS VTUNE RANGE IREF RFOUT DIVOUT DIV0 DIV1 RESET_N
xcore TP TN EN VTUNE RANGE VBUF BUFC VDD VSS stork_core
xtank TANK_P TANK_N CTAP tank_inductor
xload LOAD_FEED BUFC load_inductor
xfeed VDD LOAD_FEED VSS load_feed
xtail IREF EN VSS_TAIL tail_mirror
xbias VBUF VDD VSS buffer_bias
xout BUFC RFOUT VSS output_network
xdecap_tank VDD VSS decoupling_tank
xdecap_load LOAD_FEED VSS decoupling_load
xdecap_digital VDDD VSS decoupling_digital

* divided output from the tank nodes
.if (whole_prescaler == 1)
xdivider TP TN DIV32 VDDD VSS prescaler
.if (ctrl_logic == 1)
* control pins on vddd, each pulled low when open, and the logic behind them
xreset_pin RESET_N RESET_N_IN VDDD VSS digital_input
xdiv0_pin DIV0 DIV0_IN VDDD VSS digital_input
xdiv1_pin DIV1 DIV1_IN VDDD VSS digital_input
xctrl DIV32 RESET_N_IN DIV0_IN DIV1_IN DIVOUT_REG VDDD VSS stork_ctrl
xdivout_pin DIVOUT_REG DIVOUT VDDD VSS divout_driver
.else
xctrl_clock DIV32 VDDD VSS ctrl_clock_load
.endif
* div32 across stork_ctrl
cw_div32 DIV32 VSS 20f
.else
xdivider TP TN VDDD VSS prescaler_front
.endif

* inductance and series loss that extraction does not see
* topmetal2 is 3 um thick at 11 mohm/sq, so rho = 33 nohm m; its skin depth is 0.83 um at
* 12.06 ghz and 0.59 um at 24.1 ghz, and a strip of width w carries the current in a skin
* of that depth around its perimeter: r = rho l / (2 delta (w + t))
* tank lines inside the drawn core, top edge to the collectors: 84 um of 3 um topmetal2,
* 8.2 um apart over the upper 61 um; the lowest 23 um, over the collectors of q1 and q2, is
* 9.8 um wide and 57.6 um apart, and the rest 19.7 to 38.6 um wide
* grover's strip formulas give 35 pH self and 8.9 pH mutual per side for the whole line;
* two thirds are counted because the tank capacitance taps off all along it
* loss at 12.06 ghz, the lowest piece at its width and the rest at 19.7 um:
* 33n 23u / (2 0.83u 12.8u) + 33n 61u / (2 0.83u 22.7u) = 89 mohm
lline_p TP LINE_RP 23.5p
lline_n TN LINE_RN 23.5p
kline lline_p lline_n 0.25
rline_p LINE_RP LINE_P {0.0892*line_loss}
rline_n LINE_RN LINE_N {0.0892*line_loss}
* feed from the core to the tank inductor: 30 um of 10 um topmetal2 at 0.45 pH/um per side
* loss at 12.06 ghz: 33n 30u / (2 0.83u 13u) = 46 mohm
lfeed_p LINE_P FEED_P 14p
lfeed_n LINE_N FEED_N 14p
rfeed_p FEED_P TANK_P {0.0457*line_loss}
rfeed_n FEED_N TANK_N {0.0457*line_loss}
* centre-tap line between the feeds, from the inductor to the decoupling: 30 um of 6 um topmetal2 at 0.45 pH/um
* it carries the common mode, so its loss is taken at 24.1 ghz: 33n 30u / (2 0.59u 9u) = 93 mohm
lcentre CTAP CENTRE 14p
rcentre CENTRE VDD {0.0934*line_loss}
lloop VSS_TAIL VSS {lloop}

* estimated wire loads: tank feed on topmetal2, output line to the pad
cw_tank_p LINE_P VSS 15f
cw_tank_n LINE_N VSS 15f
cw_rfout RFOUT VSS 20f
.ends stork
