STORK power bench: supply and reference input over a settled window
.param vtune=0.6
.include benches/ports.spice
.include benches/whole_prescaler.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
save v(supply) v(supply_digital) v(iref) i(vsupply) i(vsupply_digital)
tran 1p 7n 6n 1p
let supply_power = -v(supply)*i(vsupply)
let digital_power = -v(supply_digital)*i(vsupply_digital)
let digital_current = -i(vsupply_digital)
let reference_power = v(iref)*(100u - v(iref)/1meg)
meas tran supply_w avg supply_power from=6n to=7n
meas tran digital_w avg digital_power from=6n to=7n
meas tran digital_a avg digital_current from=6n to=7n
meas tran reference_w avg reference_power from=6n to=7n
let total_mw = (supply_w + digital_w + reference_w)*1000
let supply_mw = supply_w*1000
let prescaler_mw = digital_w*1000
let prescaler_ma = digital_a*1000
print total_mw supply_mw prescaler_mw prescaler_ma
.endc
.end
