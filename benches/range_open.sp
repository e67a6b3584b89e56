STORK range switch with the RANGE pin left open
.param vtune=0.3

.include benches/fixture.spice
vtune_source tune_source 0 {vtune}
rtune tune_source vtune 1k

* RANGE is connected to nothing but the cell's own pull-down
xswitch range vtune vwide vdd 0 range_switch
xwide vdd vdd vwide vdd 0 varactor_pair

.control
op
let open_range_v = v(range)
let open_vwide_v = v(vwide)
print open_range_v open_vwide_v
.endc
.end
