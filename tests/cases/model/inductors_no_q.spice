* tank inductor whose quality factor was left out
.subckt tank_inductor TP TN CT
.param ldiff=224p k=0.3 f0=12.06g
lp TP np {ldiff/2}
ln nn TN {ldiff/2}
rp np CT 1
rn CT nn 1
.ends tank_inductor
