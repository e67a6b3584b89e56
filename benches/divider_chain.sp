divider_chain division ratio from a 12 ghz clock
.include build/netlist/divider_stage.spice
.include spice/prescaler_stages.spice

* supply
vsupply supply 0 {vddd}
rfeed supply feed 0.1
lfeed feed vddd 0.5n

* tap output: 300 ohm per side on its common mode
vcommon common 0 {vddd-0.3}
vdrivep drivep common dc 0 ac 1 sin(0 0.15 12g)
vdriven driven common dc 0 ac 1 180 sin(0 -0.15 12g)
rsourcep drivep inp 300
rsourcen driven inn 300

xchain inp inn outp outn vddd 0 divider_chain

* cml_to_cmos stand-in: its input gates and wiring as 20 ff per side
cloadp outp 0 20f
cloadn outn 0 20f

* tip every latch out of the symmetric operating point
.ic v(xchain.clk2p)={vddd-0.3} v(xchain.clk3p)={vddd-0.3} v(xchain.clk4p)={vddd-0.3} v(outp)={vddd-0.3}

.options method=gear reltol=1e-4

.control
set num_threads=1

* 0.15 v peak per side at the pins
set frequency = 12e9
ac lin 1 $frequency $frequency
let pin_gain = mag(v(inp))
set gain = $&pin_gain
destroy
let drive = 0.15/$gain
alter @vdrivep[sin] = [ 0 $&drive $frequency ]
alter @vdriven[sin] = [ 0 -$&drive $frequency ]

* 48 input periods to settle, then 4 output periods (64 input periods) counted
set settle = 48
set window = 64
let tstop = ($settle + $window + 24)/$frequency
let tstep = 1/$frequency/30
set tstop = $&tstop
set tstep = $&tstep
tran $tstep $tstop 0 $tstep

let period = 1/$frequency
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let last = length(time) - 1
let before = last - 1
let t = time[1,$&last]
let out_cross = abs((output[1,$&last] gt 0) - (output[0,$&before] gt 0))
let in_cross = abs((input[1,$&last] gt 0) - (input[0,$&before] gt 0))
let settled = t ge $settle*period

* each window starts between crossings of its own signal
let out_start = vecmin(t + (1 - out_cross*settled)) + 4*period
let in_start = vecmin(t + (1 - in_cross*settled)) + period/4
let out_window = (t ge out_start) * (t lt out_start + $window*period)
let in_window = (t ge in_start) * (t lt in_start + $window*period)
let out_count = mean(out_cross*out_window)*length(t)
let in_count = mean(in_cross*in_window)*length(t)
let swing = vecmax(output[1,$&last]*out_window) - vecmin(output[1,$&last]*out_window)

* no output crossing at all reads as ratio 0
let chain_ratio = 0
if out_count gt 0.5
  let chain_ratio = in_count/out_count
end
let chain_ma = -mean(i(vsupply))*1000
echo "chain_ratio = $&chain_ratio"
echo "chain_swing_v = $&swing"
echo "chain_ma = $&chain_ma"
.endc
.end
