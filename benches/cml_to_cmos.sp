CML to CMOS converter: DIV32 duty cycle, edges, levels, delay and supply current at 0.35 and 0.81 GHz
.include build/netlist/cml_to_cmos.spice
.options method=gear reltol=1e-4
.param rate=0.35e9 drop=0.25 edge=100p
.param period={1/rate} high={vddd} low={vddd-drop} mid={vddd-drop/2} start=0.3n

vsupply supply 0 dc {vddd}
rsupply supply supply_wire 0.1
lsupply supply_wire vddd 0.5n

* stage 4 as a trapezoid from VDDD down by its load drop, behind 1 kohm per side for its rppd loads
* the operating point sees the common mode, and the first high phase lasts a quarter period,
* so that the input coupling starts in its steady state
vinp source_p 0 pwl(0 {mid} {start} {mid} {start+edge/2} {high} {start+period/4-edge/2} {high}
+ {start+period/4+edge/2} {low} {start+3*period/4-edge/2} {low} {start+3*period/4+edge/2} {high}
+ {start+5*period/4-edge/2} {high}) r={start+period/4-edge/2}
vinn source_n 0 pwl(0 {mid} {start} {mid} {start+edge/2} {low} {start+period/4-edge/2} {low}
+ {start+period/4+edge/2} {high} {start+3*period/4-edge/2} {high} {start+3*period/4+edge/2} {low}
+ {start+5*period/4-edge/2} {low}) r={start+period/4-edge/2}
rinp source_p inp 1k
rinn source_n inn 1k

xdut inp inn div32 vddd 0 cml_to_cmos

* the clock pins of stork_ctrl and their wiring, on their own source so that the supply current is
* the converter's alone
.include spice/ctrl_clock_load.spice
vlogic logic 0 dc {vddd}
xclock_load div32 logic 0 ctrl_clock_load
cwire div32 0 20f

.control
set num_threads=1
set failed = 0
set run = 0
let cycles = 3
let settle_time = 4e-9

foreach rate 0.35e9 0.81e9
  alterparam rate=$rate
  reset
  save v(supply) v(div32) v(inp) v(inn) i(vsupply)
  let stop = settle_time + (cycles + 1.5)/$rate
  tran 5p $&stop
  let input = v(inp) - v(inn)

  let half = v(supply)[0]/2
  let edge_low = 0.2*half
  let edge_high = 1.8*half

  * first input rising crossing after settling, and the output edge it causes
  let t_in = -1
  meas tran t_in when input=0 rise=1 td=$&settle_time
  let t_first = -1
  meas tran t_first when v(div32)=$&half rise=1 td=$&t_in
  if t_in < settle_time | t_first < t_in
    set failed = 1
  end
  let delay_rise = t_first - t_in

  * high time over whole cycles, and the levels halfway through each phase
  let t_edge = t_first
  let high_time = 0
  let level_high = 2*half
  let level_low = 0
  let k = 0
  while k < cycles
    let t_fall = -1
    meas tran t_fall when v(div32)=$&half fall=1 td=$&t_edge
    let t_next = -1
    meas tran t_next when v(div32)=$&half rise=1 td=$&t_fall
    if t_fall < t_edge | t_next < t_fall
      set failed = 1
    end
    let high_time = high_time + t_fall - t_edge
    let t_mid = (t_edge + t_fall)/2
    meas tran v_mid find v(div32) at=$&t_mid
    if v_mid < level_high
      let level_high = v_mid
    end
    let t_mid = (t_fall + t_next)/2
    meas tran v_mid find v(div32) at=$&t_mid
    if v_mid > level_low
      let level_low = v_mid
    end
    let t_edge = t_next
    let k = k + 1
  end
  let duty = 100*high_time/(t_edge - t_first)

  * falling delay on the first cycle
  let t_in_fall = -1
  meas tran t_in_fall when input=0 fall=1 td=$&t_first
  let t_out_fall = -1
  meas tran t_out_fall when v(div32)=$&half fall=1 td=$&t_in_fall
  if t_in_fall < t_first | t_out_fall < t_in_fall
    set failed = 1
  end
  let delay_fall = t_out_fall - t_in_fall

  * 10 to 90 % edges of the first cycle
  let t10 = -1
  let t90 = -1
  meas tran t10 when v(div32)=$&edge_low rise=1 td=$&t_in
  meas tran t90 when v(div32)=$&edge_high rise=1 td=$&t10
  let rise_time = t90 - t10
  let t90 = -1
  let t10 = -1
  meas tran t90 when v(div32)=$&edge_high fall=1 td=$&t_first
  meas tran t10 when v(div32)=$&edge_low fall=1 td=$&t90
  let fall_time = t10 - t90
  if rise_time <= 0 | fall_time <= 0
    set failed = 1
  end

  meas tran supply_current avg i(vsupply) from=$&t_first to=$&t_edge

  set duty_$run = "$&duty"
  set rise_$run = "$&rise_time"
  set fall_$run = "$&fall_time"
  set level_high_$run = "$&level_high"
  set level_low_$run = "$&level_low"
  set delay_rise_$run = "$&delay_rise"
  set delay_fall_$run = "$&delay_fall"
  set current_$run = "$&supply_current"
  let next_run = $run + 1
  set run = "$&next_run"
end

if $failed = 0
  let duty_350mhz_pct = $duty_0
  let duty_810mhz_pct = $duty_1
  let duty_pct = max(abs(duty_350mhz_pct - 50), abs(duty_810mhz_pct - 50))
  let rise_ps = 1e12*max($rise_0, $rise_1)
  let fall_ps = 1e12*max($fall_0, $fall_1)
  let div32_low_v = max($level_low_0, $level_low_1)
  let div32_high_v = min($level_high_0, $level_high_1)
  let delay_ps = 1e12*max($delay_rise_0, $delay_rise_1)
  let delay_fall_ps = 1e12*max($delay_fall_0, $delay_fall_1)
  let c2c_ma = -1000*$current_1
  print duty_pct duty_350mhz_pct duty_810mhz_pct rise_ps fall_ps div32_low_v div32_high_v delay_ps delay_fall_ps c2c_ma
else
  echo "error: a crossing of DIV32 or of the input was not found"
end
.endc
.end
