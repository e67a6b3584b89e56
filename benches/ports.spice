* stork on the shared supply, its inputs behind their source impedances and a 50 ohm load
.param range_high=0 iref_dc=100u div0=0 div1=0 reset_release=1n
.include benches/fixture.spice
.include spice/stork.spice

vtune_source tune_source 0 {vtune}
rtune tune_source vtune 1k
vrange_source range_source 0 dc {range_high*vdd} pwl(0 {range_high*vdd*(1-supply_ramp)} 1n {range_high*vdd})
rrange range_source range 1k
iref 0 iref dc {iref_dc} pwl(0 {iref_dc*(1-supply_ramp)} 1n {iref_dc})
rref iref 0 1meg
vdiv0_source div0_source 0 dc {div0*vddd}
rdiv0 div0_source div0 1k
vdiv1_source div1_source 0 dc {div1*vddd}
rdiv1 div1_source div1 1k
* reset_n is held low through the operating point and the supply ramp, then released in 100 ps
vreset_source reset_source 0 dc 0 pwl(0 0 {reset_release} 0 {reset_release+100p} {vddd})
rreset reset_source reset_n 1k

xdut vdd vddd 0 vtune range iref rfout divout div0 div1 reset_n stork
* the load bench lifts this to an open and loads rfout itself
.param load_ohm=50
rload rfout 0 {load_ohm}
