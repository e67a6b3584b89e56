range switch and varactor bias settling after power-on
.param vtune=0.6
.include benches/fixture.spice
.include spice/stork.spice
.param supply_ramp=1
.options method=gear reltol=1e-4

* the supply ramps in 1 ns behind the centre-tap decoupling
xdecap vdd 0 decoupling_tank

* range low: wide pair follows vtune
vrange_low range_low_source 0 0
rrange_low range_low_source range_low 1k
vtune_low tune_low_source 0 {vtune}
rtune_low tune_low_source vtune_low 1k
xswitch_low range_low vtune_low vwide_low vdd 0 range_switch
xwide_low vdd vdd vwide_low vdd 0 varactor_pair
xfine_low vdd vdd vtune_low vdd 0 varactor_fine

* range high: wide pair parked
vrange_high range_high_source 0 dc {vdd} pulse(0 {vdd} 0 1n 1n 1 2)
rrange_high range_high_source range_high 1k
vtune_high tune_high_source 0 {vtune}
rtune_high tune_high_source vtune_high 1k
xswitch_high range_high vtune_high vwide_high vdd 0 range_switch
xwide_high vdd vdd vwide_high vdd 0 varactor_pair

.control
save v(xswitch_high.vpark) v(vwide_high) v(xwide_high.gp) v(xwide_high.ctrl) v(vwide_low) v(xwide_low.gp) v(xwide_low.ctrl) v(xfine_low.xpair.gp) v(xfine_low.xpair.ctrl) i(vsupply)
op
let vpark_dc = v(xswitch_high.vpark)
let park_vwide_dc = v(vwide_high)
let park_gate_dc = v(xwide_high.gp)
let park_ctrl_dc = v(xwide_high.ctrl)
let wide_vwide_dc = v(vwide_low)
let wide_gate_dc = v(xwide_low.gp)
let wide_ctrl_dc = v(xwide_low.ctrl)
let fine_gate_dc = v(xfine_low.xpair.gp)
let fine_ctrl_dc = v(xfine_low.xpair.ctrl)

* two switches share the supply, their divider current dominates
let divider_ua = -i(vsupply)*1e6/2
echo "vpark_v = $&vpark_dc"
echo "vwide_wide_v = $&wide_vwide_dc"
echo "vwide_park_v = $&park_vwide_dc"
echo "divider_ua = $&divider_ua"
set dc_values = ( $&vpark_dc $&park_vwide_dc $&park_gate_dc $&park_ctrl_dc $&wide_vwide_dc $&wide_gate_dc $&wide_ctrl_dc $&fine_gate_dc $&fine_ctrl_dc )

* error of every bias at 20 ns on a 10 ps grid
tran 10p 30n
linearize
set figures = ( vpark_error_mv park_vwide_error_mv park_gate_error_mv park_ctrl_error_mv wide_vwide_error_mv wide_gate_error_mv wide_ctrl_error_mv fine_gate_error_mv fine_ctrl_error_mv )
let n = 1
foreach node xswitch_high.vpark vwide_high xwide_high.gp xwide_high.ctrl vwide_low xwide_low.gp xwide_low.ctrl xfine_low.xpair.gp xfine_low.xpair.ctrl
  set dc = $dc_values[$&n]
  set figure = $figures[$&n]
  let error_mv = 1000*(v($node)[2000] - $dc)
  echo "$figure = $&error_mv"
  let n = n + 1
end
.endc
.end
