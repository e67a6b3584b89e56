STORK output match: return loss at RFOUT against 50 ohm, small signal at the operating point
.param vtune=0.6
.include benches/ports.spice

* a 50 ohm port in place of the load
vport port 0 dc 0 ac 1
rport port rfout 50

.control
set num_threads=1
alterparam load_ohm=1e12
reset
ac lin 3 23.6g 24.6g
* with 1 V behind 50 ohm, v(rfout) = z/(z + 50), so s22 = 2 v(rfout) - 1
let reflection = 2*v(rfout) - 1
let return_loss = -db(reflection)
let impedance = 50*v(rfout)/(1 - v(rfout))
let return_loss_db = return_loss[1]
let low_return_loss_db = return_loss[0]
let high_return_loss_db = return_loss[2]
let output_resistance_ohm = real(impedance[1])
let output_reactance_ohm = imag(impedance[1])
print return_loss_db low_return_loss_db high_return_loss_db output_resistance_ohm output_reactance_ohm
.endc
.end
