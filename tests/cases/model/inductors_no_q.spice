* tank inductor whose quality factor was left out
* typed from the tank_inductor of spice/inductors.spice with q taken out of its .param line
.param tank_k=0.3
.subckt tank_inductor TP TN CT
.param ldiff=224p k={tank_k} f0=12.06g
.param lhalf={ldiff/(2*(1+k))}
.param rhalf={6.283185307*f0*ldiff/q/2}
lp TP np {lhalf}
rp np CT {rhalf}
rn CT nn {rhalf}
ln nn TN {lhalf}
kpn lp ln {k}
.ends tank_inductor
