STORK output into mismatched loads: device stress and load pulling round a VSWR 2 circle, and with RFOUT open
.param vtune=0.6
.include benches/ports.spice
.options klu

* the load: series r, l and c that give each impedance at 24.1 ghz
.param mismatch_r=50 mismatch_l=0.1p mismatch_c=1n
rmismatch rfout mismatch_mid {mismatch_r}
lmismatch mismatch_mid mismatch_low {mismatch_l}
cmismatch mismatch_low 0 {mismatch_c}

.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(xdut.en) v(xdut.bufc) v(rfout)
save v(xdut.xcore.buffer_emitter) v(xdut.vbuf) v(xdut.xbias.emitter)
save v(xdut.xdivider.clkp) v(xdut.xdivider.clkn) v(xdut.xdivider.xtap.emitter)

* the output bench's step, in the range that range_high selects; the peak VCE from 5 ns reads
* within a tenth of its margin of the window from 6 ns (note on the coarser steps of the tuning and
* vco benches)
set time_step = 1.5p
set start = 5n
set stop = 6n
let omega = 2*pi*24.1e9
let gamma = 1/3

* the 50 ohm of the ports is lifted out of the way
alterparam load_ohm=1e12

* reflection of magnitude gamma at 0, 90, 180 and 270 degrees, then rfout open
let index = 0
foreach tag phase_0 phase_90 phase_180 phase_270 open
  if index = 4
    alterparam mismatch_r=1e12
    alterparam mismatch_l=0.1p
    alterparam mismatch_c=1n
  else
    let angle = index*pi/2
    let denominator = 1 - 2*gamma*cos(angle) + gamma*gamma
    let resistance = 50*(1 - gamma*gamma)/denominator
    let reactance = 100*gamma*sin(angle)/denominator
    let inductance = 0.1e-12
    let capacitance = 1e-9
    if reactance > 1e-3
      let inductance = reactance/omega
    end
    if reactance < -1e-3
      let capacitance = -1/(omega*reactance)
    end
    alterparam mismatch_r = $&resistance
    alterparam mismatch_l = $&inductance
    alterparam mismatch_c = $&capacitance
  end
  reset
  tran $time_step $stop $start $time_step
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vout = v(rfout)
  let vce_q1 = v(xdut.tp) - v(xdut.en)
  let vce_q2 = v(xdut.tn) - v(xdut.en)
  let vce_q3 = v(xdut.bufc) - v(xdut.xcore.buffer_emitter)
  let vce_qbias = v(xdut.vbuf) - v(xdut.xbias.emitter)
  let vce_tap_p = v(xdut.xdivider.clkn) - v(xdut.xdivider.xtap.emitter)
  let vce_tap_n = v(xdut.xdivider.clkp) - v(xdut.xdivider.xtap.emitter)
  wrdata load_{$tag}.txt vdiff vout vce_q1 vce_q2 vce_q3 vce_qbias vce_tap_p vce_tap_n
  let index = index + 1
end
.endc
.end
