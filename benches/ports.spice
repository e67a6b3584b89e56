* stork on the shared supply, its inputs behind their source impedances and a 50 ohm load
.param range_high=0 iref_dc=100u
.include benches/fixture.spice
.include spice/stork.spice

vtune_source tune_source 0 {vtune}
rtune tune_source vtune 1k
vrange_source range_source 0 dc {range_high*vdd} pwl(0 {range_high*vdd*(1-supply_ramp)} 1n {range_high*vdd})
rrange range_source range 1k
iref 0 iref dc {iref_dc} pwl(0 {iref_dc*(1-supply_ramp)} 1n {iref_dc})
rref iref 0 1meg

xdut vdd vddd 0 vtune range iref rfout stork
* the load bench lifts this to an open and loads rfout itself
.param load_ohm=50
rload rfout 0 {load_ohm}
