STORK power bench: supply and reference input over a settled window
.param vtune=0.6
.include benches/ports.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
save v(supply) v(iref) i(vsupply)
tran 1p 7n 6n 1p
let supply_power = -v(supply)*i(vsupply)
let reference_power = v(iref)*(100u - v(iref)/1meg)
meas tran supply_w avg supply_power from=6n to=7n
meas tran reference_w avg reference_power from=6n to=7n
let total_mw = (supply_w + reference_w)*1000
let supply_mw = supply_w*1000
print total_mw supply_mw
.endc
.end
