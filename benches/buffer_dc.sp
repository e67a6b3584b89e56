buffer bias and stage operating point
.param vtune=0.6

.include benches/fixture.spice

* ammeters: bias branch, and the load inductor shorted at dc
vbias vdd vdd_bias 0
vload vdd bufc 0

xbias vbuf vdd_bias 0 buffer_bias
xbuffer cn vbuf bufc 0 emitter buffer_stage

.control
op
let buffer = i(vload)*1000
let bias = i(vbias)*1000
echo "buffer_ma = $&buffer"
echo "bias_ma = $&bias"
echo "vbuf_v = $&v(vbuf)"
echo "cn_v = $&v(cn)"
.endc
.end
