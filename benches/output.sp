STORK output bench: carrier, fundamental and HBT stress in both ranges
.param vtune=0.6
.include benches/ports.spice

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(rfout) v(xdut.xcore.cn) v(xdut.bufc) v(xdut.en) v(xdut.xcore.b1) v(xdut.xcore.b2)
save v(xdut.xcore.buffer_emitter) v(xdut.vbuf) v(xdut.xbias.emitter)

let pass = 0
foreach tag wide fine
  if pass = 1
    alterparam range_high=1
    reset
  end
  tran 1p 6n 5n 1p
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vout = v(rfout)
  let vcn = v(xdut.xcore.cn)
  let vcm = (v(xdut.tp) + v(xdut.tn))/2
  let vbufc = v(xdut.bufc)
  let vce_q1 = v(xdut.tp) - v(xdut.en)
  let vce_q2 = v(xdut.tn) - v(xdut.en)
  let vce_q3 = v(xdut.bufc) - v(xdut.xcore.buffer_emitter)
  let vce_qbias = v(xdut.vbuf) - v(xdut.xbias.emitter)
  let vbc_q1 = v(xdut.xcore.b1) - v(xdut.tp)
  let vbc_q2 = v(xdut.xcore.b2) - v(xdut.tn)
  wrdata wave_{$tag}.txt vdiff vout vcn vcm vbufc vce_q1 vce_q2 vce_q3 vce_qbias vbc_q1 vbc_q2
  let pass = pass + 1
end
.endc
.end
