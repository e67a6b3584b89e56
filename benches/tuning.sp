STORK tuning bench: carrier frequency against VTUNE in both ranges
.param vtune=0.6
.include benches/ports.spice
.include benches/vco_start.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn)

* each carrier is read over the nanosecond after its range's window opens, at a fixed step
* at 2.5 ps the trapezoidal rule reads every carrier about 60 MHz below 1 ps, and measure.py takes
* each back to 1 ps from the step of its wave file (note on the coarser steps of the tuning and vco
* benches)
set time_step = 2.5p
set wide_start = 2.5n
set wide_stop = 3.5n
set fine_start = 3.5n
set fine_stop = 4.5n
let points = vector(9)*0.1 + 0.2

let index = 0
foreach tag wide_0p20 wide_0p30 wide_0p40 wide_0p50 wide_0p60 wide_0p70 wide_0p80 wide_0p90 wide_1p00 fine_0p20 fine_0p30 fine_0p40 fine_0p50 fine_0p60 fine_0p70 fine_0p80 fine_0p90 fine_1p00
  if index = 9
    alterparam range_high=1
  end
  let value = points[index % 9]
  alterparam vtune = $&value
  reset
  if index < 9
    tran $time_step $wide_stop $wide_start $time_step
  else
    tran $time_step $fine_stop $fine_start $time_step
  end
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  wrdata wave_{$tag}.txt vdiff
  let index = index + 1
end
.endc
.end
