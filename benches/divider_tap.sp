divider tap: tank load at the operating point and clock swing into the first stage
.param tank_peak=0.3 tank_freq=12.06g
.include build/netlist/divider_tap.spice

* prescaler supply, fed as every other supply
vsupplyd supplyd 0 dc {vddd}
rsupplyd supplyd supplyd_wire 0.1
lsupplyd supplyd_wire vddd 0.5n

* tank stand-in: dc of vdd, a sine per side, 10 ohm of source
vtankp tankp 0 dc {vdd}
vtankn tankn 0 dc {vdd}
vsinep tankp drivep dc 0 ac 0.5 sin(0 {tank_peak} {tank_freq} 0 0 0)
vsinen tankn driven dc 0 ac 0.5 180 sin(0 {tank_peak} {tank_freq} 0 0 180)
rsourcep drivep tp 10
rsourcen driven tn 10

xtap tp tn clkp clkn vddd 0 divider_tap

* the first two stages of the prescaler, as the tap drives them in stork
.include benches/divider_tap_load.spice

* the stages leave newton without a start at the operating point: gmin stepping, begun at once
* and taken to a lower gmin than the default, finds it
.options method=gear reltol=1e-4 gmin=1e-10 noopiter

.control
set num_threads=1

* small-signal tank load per side at the operating point. The tank drives
* the bases far beyond small signal, so its large-signal load differs; the
* frequency model takes that one from its own sine drive.
ac lin 1 12.06g 12.06g
let omega = 2*pi*12.06e9
let admittance_p = -i(vtankp)/v(tp)
let admittance_n = -i(vtankn)/v(tn)
let cap_p = imag(admittance_p)/omega*1e15
let cap_n = imag(admittance_n)/omega*1e15
let conductance_p = real(admittance_p)*1e3
let conductance_n = real(admittance_n)*1e3
let tap_cap_ff = max(cap_p, cap_n)
let tap_conductance_ms = max(conductance_p, conductance_n)
echo "tap_cap_ff = $&tap_cap_ff"
echo "tap_conductance_ms = $&tap_conductance_ms"

* clock swing: 3 ns, the last 1 ns measured
tran 1p 3n 0 1p
meas tran clkp_max max v(clkp) from=2n to=3n
meas tran clkp_min min v(clkp) from=2n to=3n
meas tran clkn_max max v(clkn) from=2n to=3n
meas tran clkn_min min v(clkn) from=2n to=3n
meas tran supply_avg avg i(vsupplyd) from=2n to=3n
let vce_p = v(clkn) - v(xtap.emitter)
let vce_n = v(clkp) - v(xtap.emitter)
let vbc_p = v(xtap.bp) - v(clkn)
let vbc_n = v(xtap.bn) - v(clkp)
meas tran vce_p_max max vce_p from=2n to=3n
meas tran vce_n_max max vce_n from=2n to=3n
meas tran vce_p_min min vce_p from=2n to=3n
meas tran vce_n_min min vce_n from=2n to=3n
meas tran vbc_p_max max vbc_p from=2n to=3n
meas tran vbc_n_max max vbc_n from=2n to=3n
let clk_peak_mv = min(clkp_max - clkp_min, clkn_max - clkn_min)/2*1000
let tap_ma = -supply_avg*1000
let tap_vce_max_v = max(vce_p_max, vce_n_max)
let tap_vce_min_v = min(vce_p_min, vce_n_min)
let tap_vbc_max_v = max(vbc_p_max, vbc_n_max)
echo "clk_peak_mv = $&clk_peak_mv"
echo "tap_ma = $&tap_ma"
echo "tap_vce_max_v = $&tap_vce_max_v"
echo "tap_vce_min_v = $&tap_vce_min_v"
echo "tap_vbc_max_v = $&tap_vbc_max_v"

* band edges, 0.3 V per side
alter @vsinep[sin] = [ 0 0.3 10.5e9 0 0 0 ]
alter @vsinen[sin] = [ 0 0.3 10.5e9 0 0 180 ]
tran 1p 3n 0 1p
meas tran low_p_max max v(clkp) from=2n to=3n
meas tran low_p_min min v(clkp) from=2n to=3n
meas tran low_n_max max v(clkn) from=2n to=3n
meas tran low_n_min min v(clkn) from=2n to=3n
let clk_peak_105_mv = min(low_p_max - low_p_min, low_n_max - low_n_min)/2*1000
echo "clk_peak_105_mv = $&clk_peak_105_mv"

alter @vsinep[sin] = [ 0 0.3 13.5e9 0 0 0 ]
alter @vsinen[sin] = [ 0 0.3 13.5e9 0 0 180 ]
tran 1p 3n 0 1p
meas tran high_p_max max v(clkp) from=2n to=3n
meas tran high_p_min min v(clkp) from=2n to=3n
meas tran high_n_max max v(clkn) from=2n to=3n
meas tran high_n_min min v(clkn) from=2n to=3n
let clk_peak_135_mv = min(high_p_max - high_p_min, high_n_max - high_n_min)/2*1000
echo "clk_peak_135_mv = $&clk_peak_135_mv"

* largest tank swing, 0.5 V per side at 12.06 GHz: breakdown and saturation
alter @vsinep[sin] = [ 0 0.5 12.06e9 0 0 0 ]
alter @vsinen[sin] = [ 0 0.5 12.06e9 0 0 180 ]
tran 1p 3n 0 1p
meas tran large_p_max max v(clkp) from=2n to=3n
meas tran large_p_min min v(clkp) from=2n to=3n
meas tran large_n_max max v(clkn) from=2n to=3n
meas tran large_n_min min v(clkn) from=2n to=3n
let large_vce_p = v(clkn) - v(xtap.emitter)
let large_vce_n = v(clkp) - v(xtap.emitter)
let large_vbc_p = v(xtap.bp) - v(clkn)
let large_vbc_n = v(xtap.bn) - v(clkp)
meas tran large_vce_p_max max large_vce_p from=2n to=3n
meas tran large_vce_n_max max large_vce_n from=2n to=3n
meas tran large_vce_p_min min large_vce_p from=2n to=3n
meas tran large_vce_n_min min large_vce_n from=2n to=3n
meas tran large_vbc_p_max max large_vbc_p from=2n to=3n
meas tran large_vbc_n_max max large_vbc_n from=2n to=3n
let clk_peak_500_mv = min(large_p_max - large_p_min, large_n_max - large_n_min)/2*1000
let tap_vce_max_500_v = max(large_vce_p_max, large_vce_n_max)
let tap_vce_min_500_v = min(large_vce_p_min, large_vce_n_min)
let tap_vbc_max_500_v = max(large_vbc_p_max, large_vbc_n_max)
echo "clk_peak_500_mv = $&clk_peak_500_mv"
echo "tap_vce_max_500_v = $&tap_vce_max_500_v"
echo "tap_vce_min_500_v = $&tap_vce_min_500_v"
echo "tap_vbc_max_500_v = $&tap_vbc_max_500_v"
.endc
.end
