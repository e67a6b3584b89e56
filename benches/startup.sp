STORK startup bench: power-on in both ranges from seeded noise
.param vtune=0.6
.include benches/ports.spice
.include benches/whole_prescaler.spice
.options klu

* div32 drives the input stage of stork_ctrl's clock pins alone, since this bench reads no divout
.param ctrl_logic=0
.param supply_ramp=1

* seeded tank noise: 4kT/340 ohm of differential tank loss over the 50 GHz of a 10 ps hold
inoise xdut.tp xdut.tn dc 0 trrandom(2 10p 0 1.6u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every bias is within 5 mV of its operating point from 13.3 ns and div32 within 0.1 % from 13.5 ns
* at slow_cold. keep the step at exactly 4 ps: it lands on one of the noise source's 10 ps samples
* without a cut, after which ngspice sets no more of that source's breakpoints and takes plain 4 ps
* steps. at 3, 5 or 6 ps the breakpoints stay and split every 10 ps into five or six steps, at two to
* two and a half times the cost (note on the cost of the startup and vco benches)
set time_step = 4p
set stop_time = 21n
* inner nets of the core by their names in its extracted netlist
save v(xdut.tp) v(xdut.tn) v(rfout) v(xdut.xcore.xswitch_vpark) v(xdut.xcore.vwide)
save v(xdut.xcore.xwide_gp) v(xdut.xcore.xwide_gn) v(xdut.xcore.xfine_xpair_gp) v(xdut.xcore.xfine_xpair_gn)
save v(xdut.xcore.xwide_ctrl) v(xdut.xcore.xfine_xpair_ctrl) v(xdut.xtail.gate) v(xdut.vbuf) v(vdd) v(xdut.div32)

let pass = 0
foreach tag wide fine
  if pass = 1
    alterparam range_high=1
    reset
  end

  op
  let b_vpark = v(xdut.xcore.xswitch_vpark)
  let b_vwide = v(xdut.xcore.vwide)
  let b_wide_gate_p = v(xdut.xcore.xwide_gp)
  let b_wide_gate_n = v(xdut.xcore.xwide_gn)
  let b_fine_gate_p = v(xdut.xcore.xfine_xpair_gp)
  let b_fine_gate_n = v(xdut.xcore.xfine_xpair_gn)
  let b_wide_control = v(xdut.xcore.xwide_ctrl)
  let b_fine_control = v(xdut.xcore.xfine_xpair_ctrl)
  let b_tail_gate = v(xdut.xtail.gate)
  let b_vbuf = v(xdut.vbuf)
  let b_supply = v(vdd)
  wrdata dc_{$tag}.txt b_vpark b_vwide b_wide_gate_p b_wide_gate_n b_fine_gate_p b_fine_gate_n b_wide_control b_fine_control b_tail_gate b_vbuf b_supply

  * written from power-on for the settling figures: measure.py takes the output and bias figures from
  * the last nanosecond and the divided ratio from the last eight
  tran $time_step $stop_time 0 $time_step
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vout = v(rfout)
  let b_vpark = v(xdut.xcore.xswitch_vpark)
  let b_vwide = v(xdut.xcore.vwide)
  let b_wide_gate_p = v(xdut.xcore.xwide_gp)
  let b_wide_gate_n = v(xdut.xcore.xwide_gn)
  let b_fine_gate_p = v(xdut.xcore.xfine_xpair_gp)
  let b_fine_gate_n = v(xdut.xcore.xfine_xpair_gn)
  let b_wide_control = v(xdut.xcore.xwide_ctrl)
  let b_fine_control = v(xdut.xcore.xfine_xpair_ctrl)
  let b_tail_gate = v(xdut.xtail.gate)
  let b_vbuf = v(xdut.vbuf)
  let b_supply = v(vdd)
  let div32 = v(xdut.div32)
  wrdata divided_{$tag}.txt vout div32
  wrdata wave_{$tag}.txt vdiff vout b_vpark b_vwide b_wide_gate_p b_wide_gate_n b_fine_gate_p b_fine_gate_n b_wide_control b_fine_control b_tail_gate b_vbuf b_supply
  let pass = pass + 1
end
.endc
.end
