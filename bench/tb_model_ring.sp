tb_model_ring: the ring with its loads in the loop, the sampler on tap P0/N0 held in track
* The bench script (bench/model_bench.py) appends the .control block that sets BAND and VCTRL
* (alter on their sources) and writes the taps, the sampler's outputs and CK for each point. One point:
* frequency from the tap's differential crossings; A_d and the held peaks from the tracked
* VSP-VSN: with SMP held high the holds follow the tap through the switches, so the slope of
* VSP-VSN at its crossings, times T/(2 pi), is the held voltage per radian of a sample taken
* at the lock point, and its extremes are what the trim's peak search reads (the charge a
* switch injects when it opens is an offset, and both cancel in A_d and in the peaks' half
* difference). Taps and loads as at the top level: P0/N0 -> sspd, P1/N1 -> divbuf,
* P2/N2 -> outbuf, P3/N3 -> a dummy sspd.
.include header.spice
.include cells.spice
.include ip/ring.sp
.param band4=1 band3=0 band2=0 band1=0 band0=0 vc=0.35
VDD vdd 0 {vdd}
Xbias vlo vmid vhi vsw vbn vdd 0 bias
* BAND bits: static logic levels through 1 kohm (a logic driver's output resistance)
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
* VCTRL held: the filter's C2 on the node, the source behind 100 ohm (C1 holds it in the loop)
Vc vcs 0 {vc}
Rc vcs vctrl 100
Cc vctrl 0 {0.3p*cscale}
Xring vctrl b4 b3 b2 b1 b0 vsw p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
Xpd p0 n0 smp smpb vsp vsn vdd 0 sspd
Xdbuf p1 n1 ck vdd 0 divbuf
Xout p2 n2 clkp clkn vdd 0 outbuf
Xpdd p3 n3 smp smpb dsp dsn vdd 0 sspd
* divbuf's load: the divider's clock network, ~4 fF; outbuf's: the ADC, 30 fF a side
Cckl ck 0 4f
Cclkp clkp 0 30f
Cclkn clkn 0 30f
C_w_DSP dsp 0 {0.15f*wscale}
C_w_DSN dsn 0 {0.15f*wscale}
* the samplers tracking: SMP high, SMPB low, as logic levels
Vsmp smp 0 {vdd}
Vsmpb smpb 0 0
* sscp's and sscmp's input gates, about 10 fins a side at ~50 aF a fin with their wires
Ccpp vsp 0 1f
Ccpn vsn 0 1f
* a kick to start the ring away from its balanced operating point
.ic v(p0)=0.3 v(n0)=0.05
.options method=trap
* the first Newton try at the operating point fails here (100 iterations); gmin stepping finds it
.options noopiter
.end
