varactor pair c-v, common-mode capacitance and q at the tank
.param vtune=0.6
.include benches/fixture.spice
.include spice/stork.spice

* supply behind the centre-tap decoupling, as in stork; tuning feed
xdecap vdd 0 decoupling_tank
vvtune tune_source 0 {vtune}

* each pair gets its own 1 kohm feed, so the common-mode drive stays off the others
rtune_wide tune_source vc_wide 1k
rtune_wide_cm tune_source vc_wide_cm 1k
rtune_fine tune_source vc_fine 1k
rtune_fine_cm tune_source vc_fine_cm 1k

* wide pair, differential drive
vwide_p tp_wide vdd dc 0 ac 0.5
vwide_n tn_wide vdd dc 0 ac 0.5 180
xwide tp_wide tn_wide vc_wide vdd 0 varactor_pair

* wide pair, common-mode drive
vwide_cm_p tp_wide_cm vdd dc 0 ac 1
vwide_cm_n tn_wide_cm vdd dc 0 ac 1
xwide_cm tp_wide_cm tn_wide_cm vc_wide_cm vdd 0 varactor_pair

* fine pair
vfine_p tp_fine vdd dc 0 ac 0.5
vfine_n tn_fine vdd dc 0 ac 0.5 180
xfine tp_fine tn_fine vc_fine vdd 0 varactor_fine

vfine_cm_p tp_fine_cm vdd dc 0 ac 1
vfine_cm_n tn_fine_cm vdd dc 0 ac 1
xfine_cm tp_fine_cm tn_fine_cm vc_fine_cm vdd 0 varactor_fine

.control
let omega_diff = 2*pi*12.06e9
let omega_cm = 2*pi*24.1e9
let step = 0
foreach tag 0p2 0p3 0p4 0p5 0p6 0p7 0p8 0p9 1p0
  let vc = 0.2 + 0.1*step
  alter vvtune dc = $&vc

  * capacitance and q per side from the current into each tp pin
  ac lin 1 12.06e9 12.06e9
  let wide_y = -i(vwide_p)/0.5
  let fine_y = -i(vfine_p)/0.5
  let wc = imag(wide_y)/omega_diff*1e15
  let wq = imag(wide_y)/real(wide_y)
  let fc = imag(fine_y)/omega_diff*1e15
  let fq = imag(fine_y)/real(fine_y)
  echo "wide_c_ff_$tag = $&wc"
  echo "wide_q_$tag = $&wq"
  echo "fine_c_ff_$tag = $&fc"
  echo "fine_q_$tag = $&fq"
  if step = 0
    set wide_low = $&wc
    set fine_low = $&fc
  end
  if step = 8
    set wide_high = $&wc
    set fine_high = $&fc
  end
  destroy all

  * common mode at the carrier
  ac lin 1 24.1e9 24.1e9
  let wcm = imag(-i(vwide_cm_p))/omega_cm*1e15
  let fcm = imag(-i(vfine_cm_p))/omega_cm*1e15
  echo "wide_cm_ff_$tag = $&wcm"
  echo "fine_cm_ff_$tag = $&fcm"
  destroy all
  let step = step + 1
end

let wide_swing = $wide_low - $wide_high
let fine_swing = $fine_low - $fine_high
echo "wide_swing_ff = $&wide_swing"
echo "fine_swing_ff = $&fine_swing"
.endc
.end
