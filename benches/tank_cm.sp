STORK tank common-mode impedance and centre-tap decoupling at the operating point
.param vtune=0.6
.include benches/ports.spice
.include benches/vco_start.spice

* equal currents into both tank nodes: the common mode alone
itp 0 xdut.tp dc 0 ac 1
itn 0 xdut.tn dc 0 ac 1

* a copy of the centre-tap decoupling, driven alone
* its plates have no dc path of their own, so 1 gohm gives them one (0.2 ohm moves by 2e-10)
xdecap_probe decap_probe 0 decoupling_tank
idecap 0 decap_probe dc 0 ac 1
rdecap_probe decap_probe 0 1g

.control
set num_threads=1
ac lin 601 10g 40g
let zside = mag(v(xdut.tp))
let zcn = mag(v(xdut.xcore.cn))
let zdecap = mag(v(decap_probe))

* every carrier frequency of every corner lies in 22.5 to 25.9 GHz
meas ac cm_band_ohm min zside from=22.5g to=25.9g
meas ac cm_band_max_ohm max zside from=22.5g to=25.9g
meas ac cm_24g_ohm find zside at=24.1g
meas ac cn_24g_ohm find zcn at=24.1g
meas ac cm_peak_ohm max zside from=15g to=40g
meas ac cm_peak_hz max_at zside from=15g to=40g
meas ac decap_band_ohm max zdecap from=22.5g to=25.9g
let cm_resonance_ghz = cm_peak_hz/1e9
print cm_resonance_ghz
.endc
.end
