STORK power bench: supply and reference input over a settled window
.param vtune=0.6
.include benches/ports.spice
.include benches/whole_prescaler.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
save v(supply) v(supply_digital) v(iref) i(vsupply) i(vsupply_digital) v(divout)

* stork_ctrl draws its current on divout's edges, so every average is taken over one whole divout
* period from its first rise after 6 ns. The run is at 10 ps with the truncation error loosened until
* no step is cut, as in the divider bench's divout pass. The carrier then runs about 4 % slow, which
* moves the prescaler current by 0.03 % against 2 ps, and the period ends at 11.06 ns
option trtol=100
tran 10p 11.4n 5.9n 10p
let divout_middle = (vecmax(v(divout)) + vecmin(v(divout)))/2
meas tran period_start when v(divout)=$&divout_middle rise=1 td=6n
meas tran period_stop when v(divout)=$&divout_middle rise=2 td=6n
let supply_power = -v(supply)*i(vsupply)
let digital_power = -v(supply_digital)*i(vsupply_digital)
let digital_current = -i(vsupply_digital)
let reference_power = v(iref)*(100u - v(iref)/1meg)
meas tran supply_w avg supply_power from=$&period_start to=$&period_stop
meas tran digital_w avg digital_power from=$&period_start to=$&period_stop
meas tran digital_a avg digital_current from=$&period_start to=$&period_stop
meas tran reference_w avg reference_power from=$&period_start to=$&period_stop
let total_mw = (supply_w + digital_w + reference_w)*1000
let supply_mw = supply_w*1000
let prescaler_mw = digital_w*1000
let prescaler_ma = digital_a*1000
let window_ns = (period_stop - period_start)*1e9
print total_mw supply_mw prescaler_mw prescaler_ma window_ns
.endc
.end
