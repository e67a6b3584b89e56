* stork with its sources behind their source impedances and a 50 ohm load
.param range_high=0
.include spice/stork.spice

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
