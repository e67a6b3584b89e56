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
* the carrier power from 3 ns reads within 0.16 dB of the window from 6 ns at every corner
* (note on the cost of the startup and vco benches)
tran 2p 4n 3n 2p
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
