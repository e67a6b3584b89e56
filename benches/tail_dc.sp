tail mirror dc sweep of the emitter node
.param vtune=0.6

* reference currents
iref90 0 iref90 90u
rref90 iref90 0 1meg
iref100 0 iref100 100u
rref100 iref100 0 1meg
iref110 0 iref110 110u
rref110 iref110 0 1meg

* one swept emitter node, one ammeter per mirror
ven en 0 0.18
vout90 en en90 0
vout100 en en100 0
vout110 en en110 0

xtail90 iref90 en90 0 tail_mirror
xtail100 iref100 en100 0 tail_mirror
xtail110 iref110 en110 0 tail_mirror

.control
dc ven 0.1 0.5 0.005
* point 16 of the sweep is 0.18 v
let i90 = i(vout90)[16]
let i100 = i(vout100)[16]
let i110 = i(vout110)[16]
let error90 = (i90/(30*90u) - 1)*100
let error100 = (i100/(30*100u) - 1)*100
let error110 = (i110/(30*110u) - 1)*100
let worst = max(abs(error90), max(abs(error100), abs(error110)))
let milliamp = i100*1000
echo "tail_error_pct_90 = $&error90"
echo "tail_error_pct_100 = $&error100"
echo "tail_error_pct_110 = $&error110"
echo "tail_ma = $&milliamp"
echo "tail_error_pct = $&worst"
.endc
.end
