* lumped inductor models of the stork tank and buffer load

* tank: centre-tapped loop, two coupled halves with series loss
* ldiff is the differential inductance, q its quality factor at f0
* 224 pH: with the feed and the tank lines of stork (63 pH differential) the tank holds 287 pH
* k 0.45 puts the common-mode resonance near 22 GHz on the extracted core, whose varactor wiring
* holds more common-mode capacitance since its wiring resistance was cut; it is a global parameter so
* that the tolerance rows can move it
.param tank_k=0.45
.subckt tank_inductor TP TN CT
.param ldiff=224p k={tank_k} q=15 f0=12.06g
.param lhalf={ldiff/(2*(1+k))}
.param rhalf={6.283185307*f0*ldiff/q/2}
lp TP np {lhalf}
rp np CT {rhalf}
rn CT nn {rhalf}
ln nn TN {lhalf}
kpn lp ln {k}
.ends tank_inductor

* buffer load: series l and r for q at f0
* 300 pH: the two buffer cells put about 30 fF on bufc, and 500 pH then tuned the load low
.subckt load_inductor A B
.param l=300p q=10 f0=24.1g
ll A nl {l}
rl nl B {6.283185307*f0*l/q}
.ends load_inductor
