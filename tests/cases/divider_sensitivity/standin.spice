* stand-ins for the first divider stage: a behavioural toggle that divides the clock by two once
* the difference of its pins exceeds twice the threshold per side, before or after an RC filter
.param threshold=0.1 corner=12g swing=0.4
.param filter_r=1k filter_c={1/(6.283185307*corner*filter_r)}

.subckt standin_toggle sense outp outn vdd vss
* the master tracks above the threshold and the slave 20 mV below it, so that they never track at
* once; each tracks the other's level squared up, so that the toggle regenerates
bopen open 0 v = 0.5*(1 + tanh((v(sense) - 2*threshold)/0.1m))
bshut shut 0 v = 0.5*(1 - tanh((v(sense) - 2*threshold + 20m)/0.1m))
bmaster 0 master i = 10m*(0.5*(1 - tanh((v(slave) - 0.5)/10m)) - v(master))*v(open)
cmaster master 0 1f
rmaster master 0 1g
bslave 0 slave i = 10m*(0.5*(1 + tanh((v(master) - 0.5)/10m)) - v(slave))*v(shut)
cslave slave 0 1f
rslave slave 0 1g
bp outp vss v = v(vdd) - {swing}*(1 - v(slave))
bn outn vss v = v(vdd) - {swing}*v(slave)
.ends standin_toggle

.subckt standin_plain inp inn outp outn vdd vss
bdiff sense 0 v = v(inp) - v(inn)
xtoggle sense outp outn vdd vss standin_toggle
.ends standin_plain

* the threshold at the pins rises with frequency
.subckt standin_lowpass inp inn outp outn vdd vss
bdiff diff 0 v = v(inp) - v(inn)
rfilter diff sense {filter_r}
cfilter sense 0 {filter_c}
xtoggle sense outp outn vdd vss standin_toggle
.ends standin_lowpass

* the threshold at the pins falls with frequency
.subckt standin_highpass inp inn outp outn vdd vss
bdiff diff 0 v = v(inp) - v(inn)
cfilter diff sense {filter_c}
rfilter sense 0 {filter_r}
xtoggle sense outp outn vdd vss standin_toggle
.ends standin_highpass
