* newton's start for the vco at its operating point on the full supply: the tail, the buffer and
* the temperature rise (in kelvin) of each of the seven hbts, between the operating points of the
* five corners (EN 0.25 to 0.47 V, CN 0.84 to 0.94 V, VBUF 0.90 to 0.95 V; rises of 4.3 to 5.0 K in
* Q1 and Q2, 5.5 to 9.8 K in each buffer cell, 4.9 to 10.0 K in the bias transistor, 2.7 to 5.7 K
* in each tap transistor); from the default start the hbts' self-heating reaches nan at the hot
* corners, and the gmin and source stepping that follow can fail. The buffer's two cells go by the
* names that the extraction gives them, which tests/test_vco_start.py holds to the simulated core.
.nodeset v(xdut.en)=0.40 v(xdut.xcore.cn)=0.85 v(xdut.vbuf)=0.90
.nodeset v(xdut.xcore.xpair_xq1.t)=4.5 v(xdut.xcore.xpair_xq2.t)=4.5 v(xdut.xcore.x601.t)=8 v(xdut.xcore.x602.t)=8
.nodeset v(xdut.xbias.xqb.t)=8 v(xdut.xdivider.xtap.xqn.t)=4.5 v(xdut.xdivider.xtap.xqp.t)=4.5
