tail mirror start-up from a 1 ns supply ramp
.param vtune=0.6
.options method=gear reltol=1e-4

* supply ramp, reference follows it
.include benches/fixture.spice
.param supply_ramp=1
gref 0 iref vdd 0 {100u/vdd}
rref iref 0 1meg

ven en 0 0.2
xtail iref en 0 tail_mirror

.control
tran 20p 60n
let tail = -i(ven)
let final = tail[length(tail)-1]
let deviation = abs(tail/final - 1)
meas tran settle when deviation=0.01 cross=last
let settle_ns = settle*1e9
let final_ma = final*1000
echo "tail_settle_ns = $&settle_ns"
echo "tail_final_ma = $&final_ma"
.endc
.end
