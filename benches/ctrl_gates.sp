stork_ctrl as transistors: DIV stepped through its four codes at the highest DIV32 rate, with DIVOUT edges, duty cycle and supply current
.include build/ctrl/stork_ctrl.spice
.include build/netlist/digital_input.spice
.include build/netlist/divout_driver.spice
.param rate=0.83e9 edge=50p delay=0.5n
.param period={1/rate}

* div32 rises at delay + period/2 + k periods, and the reset and code pins move halfway between
* two rising edges, at delay + k periods. Each code is set while RESET_N is held low for two
* periods, so that it is taken with the release and no code waits for the count to wrap. The
* counter leaves reset on the fourth rising edge after the release and divout rises on the fifth,
* so the period of ratio n is measured from release + 4.5 periods, and RESET_N falls again half a
* period after it ends. Each release follows the one before by n + 7 periods.
.param hold={2*period}
.param release_2={delay+hold} release_4={release_2+9*period} release_8={release_4+11*period}
.param release_16={release_8+15*period} stop={release_16+21.25*period}
.csparam period={period} release_2={release_2} release_4={release_4} release_8={release_8}
.csparam release_16={release_16} stop={stop}

* vddd feed and decoupling as in stork: 2.5 pf plain and 2.5 pf behind rsil
* without the decoupling the feed rings with the cells' own capacitance, and the solver steps
* through the whole run at a few picoseconds
.subckt supply_feed VDDD
vsupply source 0 dc {vddd}
rsupply source wire 0.1
lsupply wire VDDD 0.5n
xcap VDDD 0 cap_cmim w=41u l=41u
xres VDDD plate 0 rsil w=2u l=4.5u b=0
xcap_damped plate 0 cap_cmim w=41u l=41u
.ends supply_feed

* the logic and its pin cells on one feed, the clock driver and the load gate on another
xlogic_feed logic supply_feed
xload_feed load supply_feed

* div32 from a kit inverter, weaker than the last stage of cml_to_cmos, into 20 ff of wiring
vclock clock_source 0 pulse(0 {vddd} {delay} {edge} {edge} {period/2-edge} {period})
rclock clock_source clock 100
xclock_driver div32 clock load 0 sg13g2_inv_4
cdiv32 div32 0 20f

* reset and code pins, each through 1 kohm
vreset reset_source 0 pwl(0 0 {release_2} 0 {release_2+edge} {vddd}
+ {release_4-hold} {vddd} {release_4-hold+edge} 0 {release_4} 0 {release_4+edge} {vddd}
+ {release_8-hold} {vddd} {release_8-hold+edge} 0 {release_8} 0 {release_8+edge} {vddd}
+ {release_16-hold} {vddd} {release_16-hold+edge} 0 {release_16} 0 {release_16+edge} {vddd})
rreset reset_source reset 1k
vdiv0 div0_source 0 pwl(0 0 {release_4-period} 0 {release_4-period+edge} {vddd}
+ {release_8-period} {vddd} {release_8-period+edge} 0 {release_16-period} 0 {release_16-period+edge} {vddd})
rdiv0 div0_source div0 1k
vdiv1 div1_source 0 pwl(0 0 {release_8-period} 0 {release_8-period+edge} {vddd})
rdiv1 div1_source div1 1k

xreset reset reset_in logic 0 digital_input
xdiv0 div0 div0_in logic 0 digital_input
xdiv1 div1 div1_in logic 0 digital_input
xctrl div32 reset_in div0_in div1_in ctrl_out logic 0 stork_ctrl
xoutput ctrl_out divout logic 0 divout_driver

* the next block: one CMOS gate and the wiring to it
xgate gate divout load 0 sg13g2_inv_1
cwire divout 0 50f

* a pin cell whose pin is left open
xopen open_pin open_out logic 0 digital_input

.control
set num_threads=1
set failed = 0

save v(xlogic_feed.source) v(div32) v(reset) v(divout) v(open_out) i(v.xlogic_feed.vsupply)
tran 10p $&stop 0 100p

let supply = v(xlogic_feed.source)[0]
let half = supply/2
let edge_low = 0.1*supply
let edge_high = 0.9*supply

* div32 period over forty of its own periods
let t_first = -1
let t_last = -1
meas tran t_first when v(div32)=$&half rise=5
meas tran t_last when v(div32)=$&half rise=45
if t_first <= 0 | t_last <= t_first
  set failed = 1
end
let div32_period = (t_last - t_first)/40

meas tran reset_divout_v max v(divout) from=0 to=$&release_2
meas tran open_input_v max v(open_out) from=0 to=$&stop

* one divout period from the first rise after each release

let rise_time = 0
let fall_time = 0
foreach ratio 2 4 8 16
  let release = release_{$ratio}
  let t_rise1 = -1
  let t_fall = -1
  let t_rise2 = -1
  meas tran t_rise1 when v(divout)=$&half rise=1 td=$&release
  meas tran t_fall when v(divout)=$&half fall=1 td=$&t_rise1
  meas tran t_rise2 when v(divout)=$&half rise=1 td=$&t_fall
  if t_rise1 < release | t_fall < t_rise1 | t_rise2 < t_fall
    set failed = 1
  end
  let span = t_rise2 - t_rise1
  let ratio_{$ratio} = span/div32_period
  let duty_{$ratio}_pct = 100*(t_fall - t_rise1)/span

  * 10 to 90 % edges of that period
  let t10 = -1
  let t90 = -1
  meas tran t10 when v(divout)=$&edge_low rise=1 td=$&release
  meas tran t90 when v(divout)=$&edge_high rise=1 td=$&t10
  if t90 <= t10
    set failed = 1
  end
  if t90 - t10 > rise_time
    let rise_time = t90 - t10
  end
  let t10 = -1
  let t90 = -1
  meas tran t90 when v(divout)=$&edge_high fall=1 td=$&t_rise1
  meas tran t10 when v(divout)=$&edge_low fall=1 td=$&t90
  if t10 <= t90
    set failed = 1
  end
  if t10 - t90 > fall_time
    let fall_time = t10 - t90
  end

  meas tran supply_current avg i(v.xlogic_feed.vsupply) from=$&t_rise1 to=$&t_rise2
  let current_{$ratio}_ma = -1000*supply_current
end

if $failed = 0
  let divout_rise_ps = 1e12*rise_time
  let divout_fall_ps = 1e12*fall_time
  let div32_mhz = 1e-6/div32_period
  print ratio_2 ratio_4 ratio_8 ratio_16
  print duty_2_pct duty_4_pct duty_8_pct duty_16_pct
  print divout_rise_ps divout_fall_ps div32_mhz reset_divout_v open_input_v
  print current_2_ma current_4_ma current_8_ma current_16_ma
else
  echo "error: a crossing of DIV32 or DIVOUT was not found"
end
.endc
.end
