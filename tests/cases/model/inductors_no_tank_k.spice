* the tank inductor of spice/inductors.spice at commit 2e89bbc, with .param tank_k taken out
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
