STORK noise bench: core noise at the operating point for a Leeson estimate
.param vtune=0.6
.include benches/ports.spice

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* noise densities across the tank at the nominal core frequency
alter vtune_source ac = 1
noise v(xdut.tp, xdut.tn) vtune_source lin 1 12.06g 12.06g 1
setplot noise1
let total_v = onoise_spectrum
let tank_v = sqrt(onoise_r.xdut.xtank.rp^2 + onoise_r.xdut.xtank.rn^2)
wrdata noise.txt total_v tank_v

* carrier and swing for the Leeson estimate; 2 ps reads the core frequency about 1 % low, which
* moves the estimate by about 0.1 dB
save v(xdut.tp) v(xdut.tn)
tran 2p 5n 4n 2p
linearize
let vdiff = v(xdut.tp) - v(xdut.tn)
wrdata wave_wide.txt vdiff
.endc
.end
