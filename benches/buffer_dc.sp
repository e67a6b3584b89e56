buffer bias and stage operating point, the collector fed as in stork
.param vtune=0.6

.include benches/fixture.spice
.include spice/stork.spice

* ammeters: the bias branch, q3's base feed and its collector
vbias vdd vdd_bias 0
vbase vbuf vbuf_base 0
vload vdd feed_in 0

xbias vbuf vdd_bias 0 buffer_bias
xbuffer cn vbuf_base bufc 0 emitter buffer_stage
xfeed feed_in load_feed 0 load_feed
xload load_feed bufc load_inductor

.control
op
let base = i(vbase)
let buffer = i(vload)
let replica = i(vbias) - base
let ratio = (buffer + base)/replica
let buffer_ma = buffer*1000
let bias_ma = i(vbias)*1000
echo "buffer_ma = $&buffer_ma"
echo "bias_ma = $&bias_ma"
echo "ratio = $&ratio"
echo "vbuf_v = $&v(vbuf)"
echo "cn_v = $&v(cn)"
echo "bufc_v = $&v(bufc)"
.endc
.end
