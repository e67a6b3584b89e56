divider_stage input sensitivity: the first stage loaded by the second
.include build/netlist/divider_stage.spice
.include spice/prescaler.spice

* supply
vsupply supply 0 {vddd}
rfeed supply feed 0.1
lfeed feed vddd 0.5n
vfirst vddd vddd_first 0

* tap output: 300 ohm per side on its common mode
vcommon common 0 {vddd-0.3}
vdrivep drivep common dc 0 ac 1 sin(0 0.1 12g)
vdriven driven common dc 0 ac 1 180 sin(0 -0.1 12g)
rsourcep drivep inp 300
rsourcen driven inn 300

xfirst inp inn out1p out1n vddd_first 0 divider_stage1
xsecond out1p out1n out2p out2n vddd 0 divider_stage2

* third stage stand-in: 34 ff per side, the input capacitance of its input network and clock
* pair at 3 ghz in the ac analysis of that stage at tt
cthirdp out2p 0 34f
cthirdn out2n 0 34f

* the symmetric operating point is a metastable state of both latches, so it is tipped
.ic v(out1p)={vddd-0.3} v(out2p)={vddd-0.3}

.options method=gear reltol=1e-4

* 1 adds the eight frequencies outside the band, for the datasheet's curve (make sensitivity-curve)
.param sensitivity_curve=0
.csparam sensitivity_curve={sensitivity_curve}

.control
set num_threads=1

op
let stage_ma = i(vfirst)*1000
echo "stage_ma = $&stage_ma"

* search: 7 halvings of 10 to 500 mV at the pins, 24 input periods to settle,
* then 8 output periods counted, with at least 0.2 v peak to peak of differential
* output swing (50 mv per side). The source is scaled by the pin gain of an ac run,
* and the figure printed is the peak per side measured at inp in the window.
set settle = 24
set window = 16
set floor = 0.2
set results = ( )

* the band of the row first, then the rest of the datasheet's curve with sensitivity_curve=1
set frequencies = ( 10.5e9 12e9 13.5e9 )
set names = ( sens_10p5ghz_mv sens_12ghz_mv sens_13p5ghz_mv )
if sensitivity_curve = 1
  set frequencies = ( $frequencies 8e9 9e9 10e9 11e9 13e9 14e9 15e9 16e9 )
  set names = ( $names sens_8ghz_mv sens_9ghz_mv sens_10ghz_mv sens_11ghz_mv sens_13ghz_mv sens_14ghz_mv sens_15ghz_mv sens_16ghz_mv )
end

foreach frequency $frequencies

  ac lin 1 $frequency $frequency
  let pin_gain = mag(v(inp))
  set gain = $&pin_gain
  destroy

  let tstop = ($settle + $window + 3)/$frequency
  let tstep = 1/$frequency/40
  set tstop = $&tstop
  set tstep = $&tstep

  set low = 0.01
  set high = 0.5
  set least = 0.5
  set step = 0
  while $step lt 7
    let trial = ($low + $high)/2
    let drive = trial/$gain
    alter @vdrivep[sin] = [ 0 $&drive $frequency ]
    alter @vdriven[sin] = [ 0 -$&drive $frequency ]
    set trial = $&trial
    tran $tstep $tstop 0 $tstep

    let period = 1/$frequency
    let output = v(out1p) - v(out1n)
    let input = v(inp) - v(inn)
    let last = length(time) - 1
    let before = last - 1
    let t = time[1,$&last]
    let out_cross = abs((output[1,$&last] gt 0) - (output[0,$&before] gt 0))
    let in_cross = abs((input[1,$&last] gt 0) - (input[0,$&before] gt 0))
    let settled = t ge $settle*period

    * window edges half an input period after an output crossing and a quarter
    * period after an input crossing, so that no crossing sits on an edge
    let out_start = vecmin(t + (1 - out_cross*settled)) + period/2
    let in_start = vecmin(t + (1 - in_cross*settled)) + period/4
    let out_window = (t ge out_start) * (t lt out_start + $window*period)
    let in_window = (t ge in_start) * (t lt in_start + $window*period)
    let out_count = mean(out_cross*out_window)*length(t)
    let in_count = mean(in_cross*in_window)*length(t)
    let swing = vecmax(output[1,$&last]*out_window) - vecmin(output[1,$&last]*out_window)
    let pin_p = v(inp)[1,$&last]
    let pin = (vecmax(pin_p*in_window) - vecmin(pin_p*in_window + 10*(1 - in_window)))/2

    * the counts come from a mean, so they are compared within half a crossing
    let out_miss = abs(out_count - $window)
    let in_miss = abs(in_count - 2*$window)
    if (out_miss lt 0.5) and (in_miss lt 0.5) and (swing ge $floor)
      set high = $trial
      set least = $&pin
    else
      set low = $trial
    end
    destroy
    let next = $step + 1
    set step = $&next
  end

  let sens = $least*1000
  set results = ( $results $&sens )
end

let index = 1
foreach name $names
  echo "$name = $results[$&index]"
  let index = index + 1
end
let band = $results[1]
if $results[2] gt band
  let band = $results[2]
end
if $results[3] gt band
  let band = $results[3]
end
echo "sens_band_mv = $&band"
.endc
.end
