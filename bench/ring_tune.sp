ring tuning: the four-stage ring with the loads it has in the loop, one band and one VCTRL a run
* The bench script appends the .control block that sweeps BAND and VCTRL (alterparam).
.include header.spice
.include cells.spice
.include ip/ring.sp
.param band4=1 band3=0 band2=0 band1=0 band0=0 vc=0.35
VDD vdd 0 {vdd}
Xbias vlo vmid vhi vsw vbn vdd 0 bias
* BAND bits: static logic levels through 1 kohm (the output resistance of a logic driver)
Vb4 b4s 0 {band4*vdd}
Rb4 b4s b4 1k
Vb3 b3s 0 {band3*vdd}
Rb3 b3s b3 1k
Vb2 b2s 0 {band2*vdd}
Rb2 b2s b2 1k
Vb1 b1s 0 {band1*vdd}
Rb1 b1s b1 1k
Vb0 b0s 0 {band0*vdd}
Rb0 b0s b0 1k
* VCTRL through the loop filter's 10 kohm with the filter's C2 on it
Vc vcs 0 {vc}
Rc vcs vctrl {10k*rscale}
Cc vctrl 0 {0.3p*cscale}
Xring vctrl b4 b3 b2 b1 b0 vsw p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
* each tap carries its next stage as in the top level: sspd on P0/N0 (SMP low, SMPB high:
* the antiphase dummy tracks), divbuf, outbuf (30 fF a side), a second sspd as the dummy
Vsmp smp 0 0
Vsmpb smpb 0 {vdd}
Xpd p0 n0 smp smpb vsp vsn vdd 0 sspd
Xdbuf p1 n1 ck vdd 0 divbuf
Xout p2 n2 clkp clkn vdd 0 outbuf
Xpdd p3 n3 smp smpb vspd vsnd vdd 0 sspd
* divbuf's clock into the divider's first TSPC gate and its wire
Cck ck 0 1f
Cclkp clkp 0 30f
Cclkn clkn 0 30f
* the ring's balanced point has a high DC loop gain: 10 Gohm to ground at every node lets
* the operating point converge (35 pA at 0.35 V)
.options rshunt=1e10
* a kick to start the ring away from its balanced operating point
.ic v(p0)=0.3 v(n0)=0.05
.end
