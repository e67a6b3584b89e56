STORK divider bench: carrier at RFOUT over DIV32 in both ranges, with the spurs it leaves, and over DIVOUT
.param vtune=0.6
.include benches/ports.spice
.include benches/whole_prescaler.spice
.options klu

* div32 drives the input stage of stork_ctrl's clock pins alone until the divout pass
.param ctrl_logic=0

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(rfout) v(xdut.div32) v(divout)

* each range is read from 8 ns, once the products near the carrier have settled, to 15.4 ns,
* which holds four div32 periods at the lowest carrier (slow_hot, VTUNE 0.2 V) with 0.28 ns to
* spare. The step stays at 1 ps because at 2 ps the products read up to 35 dB higher
set time_step = 1p
set window_start = 8n
set window_stop = 15.4n

let pass = 0
foreach tag wide fine
  if pass = 1
    alterparam range_high=1
    reset
  end
  tran $time_step $window_stop $window_start $time_step
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vcm = (v(xdut.tp) + v(xdut.tn))/2
  let vout = v(rfout)
  let div32 = v(xdut.div32)
  wrdata wave_{$tag}.txt vout div32 vdiff vcm
  let pass = pass + 1
end

* divout with stork_ctrl as transistors, wide range, reset released at 1 ns. Its cells cost about
* five times the rest of the circuit, so this pass runs at 10 ps, which reads the carrier 3 to 5 %
* slow but moves no count. The truncation error is loosened until no step is cut, because cut steps
* jitter divout's edges against the carrier by up to 0.04 of its period. The pass ends after four
* divout periods at the lowest carrier, whose first rise follows the fifth div32 edge, and keeps the
* fifth period of fast_cold, VTUNE 0.2 V, which ends at 21.72 ns and without which its ratio moves
* by nearly a tenth of its margin
alterparam range_high=0
alterparam ctrl_logic=1
reset
option trtol=100
tran 10p 21.8n 6n 10p
linearize
let vout = v(rfout)
let divout = v(divout)
wrdata wave_divout.txt vout divout
.endc
.end
