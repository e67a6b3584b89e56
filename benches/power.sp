STORK power bench: supply and reference input over a settled window
.param vtune=0.6
.param range_high=0
.include spice/stork.spice

* sources through the plan's impedances
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
vtune_source tune_source 0 {vtune}
rtune tune_source vtune 1k
vrange_source range_source 0 {range_high*vdd}
rrange range_source range 1k
iref 0 iref 100u
rref iref 0 1meg

xdut vdd 0 vtune range iref rfout stork
rload rfout 0 50

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
save v(supply) v(iref) i(vsupply)
tran 1p 6n 5n 1p
let supply_power = -v(supply)*i(vsupply)
let reference_power = v(iref)*(100u - v(iref)/1meg)
meas tran supply_w avg supply_power from=5n to=6n
meas tran reference_w avg reference_power from=5n to=6n
let total_mw = (supply_w + reference_w)*1000
let supply_mw = supply_w*1000
print total_mw supply_mw
.endc
.end
