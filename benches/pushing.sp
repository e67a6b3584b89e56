STORK pushing bench: carrier against the supply in both ranges, and the supply's path to the varactors
.param vtune=0.6
.include benches/ports.spice
.options klu

* start near the limit cycle: 56 mV across the tank loss sets about the peak inductor current
.ic v(xdut.tp)={vdd+0.028} v(xdut.tn)={vdd-0.028}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(supply)
save v(xdut.xcore.xwide_gp) v(xdut.xcore.xwide_gn) v(xdut.xcore.xwide_ctrl)
save v(xdut.xcore.xfine_xpair_gp) v(xdut.xcore.xfine_xpair_gn) v(xdut.xcore.xfine_xpair_ctrl)

* vdd moves the supply source, the .ic above and the RANGE drive of the fine range, which stands
* for a pin tied to VDD. VDDD has a parameter of its own and keeps its corner value, so every figure
* is that of the VDD pin alone.
let nominal = @vsupply[dc]
let offsets = vector(2)*0.12 - 0.06

* the counters are made before the first analysis, because a vector made later belongs to that
* analysis's plot and is gone once the next one starts
let index = 0
let pass = 0

* windows and step of the tuning bench
set time_step = 1p
set wide_start = 4n
set wide_stop = 5n
set fine_start = 5n
set fine_stop = 6n

* static pushing
foreach tag wide_low wide_high fine_low fine_high
  if index = 2
    alterparam range_high=1
  end
  let level = nominal + offsets[index % 2]
  alterparam vdd = $&level
  reset
  if index < 2
    tran $time_step $wide_stop $wide_start $time_step
  else
    tran $time_step $fine_stop $fine_start $time_step
  end
  linearize
  let vdiff = v(xdut.tp) - v(xdut.tn)
  let supply = v(supply)
  wrdata wave_{$tag}.txt vdiff supply
  let index = index + 1
end

* supply to varactor gate-to-channel voltage at the corner's operating point
* the pushing at 1 MHz that the post script gives is an estimate from the static sweep above and this
* small-signal transfer. Both gates of a pair carry the same supply ripple, so each pair is read as
* their mean, and in the fine state the RANGE drive carries it too.
foreach tag wide fine
  alterparam range_high = $&pass
  alterparam vdd = $&nominal
  reset
  alter vsupply ac = 1
  if pass = 1
    alter vrange_source ac = 1
  end
  ac dec 1 1 1meg
  let wide_pair = (v(xdut.xcore.xwide_gp) + v(xdut.xcore.xwide_gn))/2 - v(xdut.xcore.xwide_ctrl)
  let fine_pair = (v(xdut.xcore.xfine_xpair_gp) + v(xdut.xcore.xfine_xpair_gn))/2 - v(xdut.xcore.xfine_xpair_ctrl)
  let wide_re = real(wide_pair)
  let wide_im = imag(wide_pair)
  let fine_re = real(fine_pair)
  let fine_im = imag(fine_pair)
  wrdata transfer_{$tag}.txt wide_re wide_im fine_re fine_im
  let pass = pass + 1
end
.endc
.end
