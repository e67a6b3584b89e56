STORK vco bench: wide range, carrier into 50 ohm
.param vtune=0.6
.include benches/ports.spice
.include benches/whole_prescaler.spice
.options klu

* div32 drives the input stage of stork_ctrl's clock pins alone, since this bench reads no divout
.param ctrl_logic=0

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
save v(xdut.tp) v(xdut.tn) v(rfout) v(xdut.xcore.cn)
* the carrier power at 3 ps from 2 ns reads within 0.2 dB of 2 ps from 3 ns at every corner of
* both configurations (note on the coarser steps of the tuning and vco benches)
tran 3p 3n 2n 3p
linearize
let vdiff = v(xdut.tp) - v(xdut.tn)
let vout = v(rfout)
let vcn = v(xdut.xcore.cn)
let vcm = (v(xdut.tp) + v(xdut.tn))/2
set wr_singlescale
set wr_vecnames
wrdata wave_wide.txt vdiff vout vcn vcm
.endc
.end
