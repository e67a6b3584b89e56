STORK output network: carrier against fundamental from the common node to 50 ohm
.param vtune=0.6
.include benches/fixture.spice
.include spice/stork.spice

* the load's own decoupling, as in stork
xdecap vdd 0 decoupling_load

* the common node is driven through the 2 x c2 of the base dividers
vdrive drive 0 dc 0 ac 1
xdivider drive cn cap_cmim w=24e-6 l=24e-6
xbias vbuf vdd 0 buffer_bias
xbuf cn vbuf bufc 0 emitter buffer_stage
xload vdd bufc load_inductor
xout bufc rfout 0 output_network
rload rfout 0 50

.control
set num_threads=1
ac lin 3 12.06g 24.12g
let gain = mag(v(rfout)/v(cn))
let fund_gain_db = db(gain[0])
let carrier_gain_db = db(gain[2])
let rejection_db = carrier_gain_db - fund_gain_db
print fund_gain_db carrier_gain_db rejection_db
.endc
.end
