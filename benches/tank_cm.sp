STORK tank common-mode impedance at the operating point
.param vtune=0.6
.include benches/fixture.spice

* equal currents into both tank nodes: the common mode alone
itp 0 xdut.tp dc 0 ac 1
itn 0 xdut.tn dc 0 ac 1

.control
set num_threads=1
ac lin 301 10g 40g
let zside = mag(v(xdut.tp))
let zcn = mag(v(xdut.xcore.cn))
meas ac cm_peak_ohm max zside
let slope = deriv(zside)
meas ac cm_peak_hz when slope=0 fall=1
meas ac cm_24g_ohm find zside at=24.1g
meas ac cn_24g_ohm find zcn at=24.1g
let cm_resonance_ghz = cm_peak_hz/1e9
print cm_resonance_ghz
.endc
.end
