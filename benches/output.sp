STORK output bench: carrier, fundamental, buffer and device stress in both ranges
.param vtune=0.6
.include benches/ports.spice
.include benches/vco_start.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(rfout) v(xdut.xcore.cn) v(xdut.bufc) v(xdut.en) v(xdut.xcore.b1) v(xdut.xcore.b2)
save v(xdut.xcore.buffer_emitter) v(xdut.vbuf) v(xdut.xbias.emitter) l.xdut.xload.ll#branch
* the divider tap's pair, the other hbts on the tank
save v(xdut.xdivider.clkp) v(xdut.xdivider.clkn) v(xdut.xdivider.xtap.emitter)
* varactor gates and channels by their names in the extracted core
save v(xdut.xcore.xwide_gp) v(xdut.xcore.xwide_gn) v(xdut.xcore.xwide_ctrl)
save v(xdut.xcore.xfine_xpair_gp) v(xdut.xcore.xfine_xpair_gn) v(xdut.xcore.xfine_xpair_ctrl)

* each range is read over the nanosecond after its window opens, at a fixed step; from 5 ns and at
* 2 ps every binding figure lies within 0.6 of a tenth of its margin of the window from 6 ns at
* 1.5 ps, both read without the extrapolated rows (note on the output bench's extrapolated rows)
set time_step = 2p
set wide_start = 5n
set wide_stop = 6n
set fine_start = 5n
set fine_stop = 6n

let pass = 0
foreach tag wide fine
  if pass = 0
    tran $time_step $wide_stop $wide_start $time_step
  else
    alterparam range_high=1
    reset
    tran $time_step $fine_stop $fine_start $time_step
  end
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let vout = v(rfout)
  let vcn = v(xdut.xcore.cn)
  let vcm = (v(xdut.tp) + v(xdut.tn))/2
  let vbufc = v(xdut.bufc)
  let ibuf = l.xdut.xload.ll#branch
  let vce_q1 = v(xdut.tp) - v(xdut.en)
  let vce_q2 = v(xdut.tn) - v(xdut.en)
  let vce_q3 = v(xdut.bufc) - v(xdut.xcore.buffer_emitter)
  let vce_qbias = v(xdut.vbuf) - v(xdut.xbias.emitter)
  let vce_tap_p = v(xdut.xdivider.clkn) - v(xdut.xdivider.xtap.emitter)
  let vce_tap_n = v(xdut.xdivider.clkp) - v(xdut.xdivider.xtap.emitter)
  let vbc_q1 = v(xdut.xcore.b1) - v(xdut.tp)
  let vbc_q2 = v(xdut.xcore.b2) - v(xdut.tn)
  let gc_wide_p = v(xdut.xcore.xwide_gp) - v(xdut.xcore.xwide_ctrl)
  let gc_wide_n = v(xdut.xcore.xwide_gn) - v(xdut.xcore.xwide_ctrl)
  let gc_fine_p = v(xdut.xcore.xfine_xpair_gp) - v(xdut.xcore.xfine_xpair_ctrl)
  let gc_fine_n = v(xdut.xcore.xfine_xpair_gn) - v(xdut.xcore.xfine_xpair_ctrl)
  let gb_wide_p = v(xdut.xcore.xwide_gp)
  let gb_wide_n = v(xdut.xcore.xwide_gn)
  let gb_fine_p = v(xdut.xcore.xfine_xpair_gp)
  let gb_fine_n = v(xdut.xcore.xfine_xpair_gn)
  wrdata wave_{$tag}.txt vdiff vout vcn vcm vbufc ibuf vce_q1 vce_q2 vce_q3 vce_qbias vce_tap_p vce_tap_n vbc_q1 vbc_q2 gc_wide_p gc_wide_n gc_fine_p gc_fine_n gb_wide_p gb_wide_n gb_fine_p gb_fine_n
  let pass = pass + 1
end
.endc
.end
