ringclock settling run: behavioural oscillator and divider, every other block in transistors
* The specification's two-run scheme (the whole transistor loop takes hours a corner at
* ASAP7's time steps, doc/runtime.md): this run settles the loop from a phase error with
* the ring and the divider replaced by behaviour fitted to the ring bench at this corner;
* bench/loop.sp runs ten reference cycles on transistors alone, started in lock.
* Transistors here: bias, refbuf, sspd, sscp, lpf, sscmp, vmon, pfd, fllcp. Behaviour: the
* ring's tap, its full-swing clock CK (divbuf's output, refbuf's PEN timing) and DIVCK.
.include header.spice
.include cells.spice
.param vc0=0.35 f0=4e9 k1=2e9 k2=0 phi0=0 phidiv0=-100 vcm=0.17 vamp=0.17 rout=1k cvctrl=1f tdiv=30p
.param pcode=16 ssen=1 fllen=1 tref0=1n tstop=600n tmax=2p ring_slope=0 tck=20p onull=128 thr=64
VDD vdd 0 {vdd}
* the reference: a 250 MHz square wave, 0..VDD, 25 ps edges, through 200 ohm
Vref refs 0 pulse(0 {vdd} {tref0} 25p 25p {2n-25p} 4n)
Rref refs ref 200
* --- behavioural oscillator (fitted to the ring bench at this corner): the output phase in
* cycles is f0 time + phi0 + v(phi); the node phi integrates only the deviation
* f(VCTRL) - f0 = k1 (VCTRL - vc0) + k2 (VCTRL - vc0)^2 from zero. (Integrating the whole
* phase, the node grew to about 1700 cycles, and ngspice's relative tolerances on it let
* the phase drift unless the step was capped at 2 ps: doc/failures.md.) The tap is a
* differential sine of the ring's amplitude and common mode behind the ring's output
* resistance, loaded by the sampler as in the loop.
Cphi phi 0 1
Bphi 0 phi I = {k1}*(v(vctrl)-{vc0}) + {k2}*(v(vctrl)-{vc0})*(v(vctrl)-{vc0})
Bp tps 0 V = {vcm} + {vamp}*sin(2*pi*({f0}*time + {phi0} + v(phi)))
Bn tns 0 V = {vcm} - {vamp}*sin(2*pi*({f0}*time + {phi0} + v(phi)))
Rp tps p0 {rout}
Rn tns n0 {rout}
Cp0 p0 0 0.5f
Cn0 n0 0 0.5f
* --- behavioural divider by 16: a rising DIVCK edge where the phase passes a multiple of
* 16 cycles, delayed by the transistor divider's CK-to-DIVCK time (tdiv), about 20 ps edges;
* held low while the phase is below phidiv0 (half a divided cycle before the first edge
* that meets the reference), so that no divided edge comes before the first REF edge;
* DIVCK behind 1 kohm (div's output driver): driven straight from the B-source, pfd's gate
* currents followed the phase's rounding error and ngspice stopped (doc/failures.md)
Bdiv divs 0 V = {vdd}*(0.5 + 0.5*tanh(60*sin(2*pi*({f0}*time + {phi0} + v(phi) - {tdiv}*{f0})/16)))
+ *(0.5 + 0.5*tanh(100*({f0}*time + {phi0} + v(phi) - {phidiv0})))
Rdiv divs divck 1k
* --- behavioural ring clock CK (divbuf's output): rising where the tap's phase is tck past
* its rising zero crossing (tck fitted in the phase run), edges of about 10 ps, behind 1 kohm
Bck cks 0 V = {vdd}*(0.5 + 0.5*tanh(4*sin(2*pi*({f0}*time + {phi0} + v(phi) - {tck}*{f0}))))
Rck cks ck 1k
* the logic's static outputs: levels through 1 kohm (a logic driver's output resistance)
.param p4='floor(pcode/16)' p3='floor(pcode/8)-2*floor(pcode/16)' p2='floor(pcode/4)-2*floor(pcode/8)'
.param p1='floor(pcode/2)-2*floor(pcode/4)' p0='pcode-2*floor(pcode/2)'
Vp4 p4s 0 {p4*vdd}
Rp4 p4s pc4 1k
Vp3 p3s 0 {p3*vdd}
Rp3 p3s pc3 1k
Vp2 p2s 0 {p2*vdd}
Rp2 p2s pc2 1k
Vp1 p1s 0 {p1*vdd}
Rp1 p1s pc1 1k
Vp0 p0s 0 {p0*vdd}
Rp0 p0s pc0 1k
Vssen ssens 0 {ssen*vdd}
Rssen ssens ssen 1k
Vfllen fllens 0 {fllen*vdd}
Rfllen fllens fllen 1k
Vdzw dzws 0 {vdd}
Rdzw dzws dzw 1k
Vlow lows 0 0
Rfrc1 lows frc1 1k
Rfrc0 lows frc0 1k
Rpre lows pre 1k
* the calibration inputs at rest (PCAL and PSGN low), the offset null at its code (offset
* binary, 128 = none) and SSERR's threshold (offset binary, 64 = 0)
Rpcal lows pcal 1k
Rpsgn lows psgn 1k
.param on7='floor(onull/128)' on6='floor(onull/64)-2*floor(onull/128)' on5='floor(onull/32)-2*floor(onull/64)'
.param on4='floor(onull/16)-2*floor(onull/32)' on3='floor(onull/8)-2*floor(onull/16)' on2='floor(onull/4)-2*floor(onull/8)'
.param on1='floor(onull/2)-2*floor(onull/4)' on0='onull-2*floor(onull/2)'
Von7 on7s 0 {on7*vdd}
Ron7 on7s on7 1k
Von6 on6s 0 {on6*vdd}
Ron6 on6s on6 1k
Von5 on5s 0 {on5*vdd}
Ron5 on5s on5 1k
Von4 on4s 0 {on4*vdd}
Ron4 on4s on4 1k
Von3 on3s 0 {on3*vdd}
Ron3 on3s on3 1k
Von2 on2s 0 {on2*vdd}
Ron2 on2s on2 1k
Von1 on1s 0 {on1*vdd}
Ron1 on1s on1 1k
Von0 on0s 0 {on0*vdd}
Ron0 on0s on0 1k
.param th6='floor(thr/64)' th5='floor(thr/32)-2*floor(thr/64)' th4='floor(thr/16)-2*floor(thr/32)'
.param th3='floor(thr/8)-2*floor(thr/16)' th2='floor(thr/4)-2*floor(thr/8)' th1='floor(thr/2)-2*floor(thr/4)'
.param th0='thr-2*floor(thr/2)'
Vth6 th6s 0 {th6*vdd}
Rth6 th6s th6 1k
Vth5 th5s 0 {th5*vdd}
Rth5 th5s th5 1k
Vth4 th4s 0 {th4*vdd}
Rth4 th4s th4 1k
Vth3 th3s 0 {th3*vdd}
Rth3 th3s th3 1k
Vth2 th2s 0 {th2*vdd}
Rth2 th2s th2 1k
Vth1 th1s 0 {th1*vdd}
Rth1 th1s th1 1k
Vth0 th0s 0 {th0*vdd}
Rth0 th0s th0 1k
* --- the transistor blocks, wired as in ip/ringclock.sp
Xbias vlo vmid vhi vsw vbn vdd 0 bias
Xref ref ck smp smpb pen refck vdd 0 refbuf
Xsspd p0 n0 smp smpb vsp vsn vdd 0 sspd
Xsscp vsp vsn pen ssen pcal psgn pc4 pc3 pc2 pc1 pc0 on7 on6 on5 on4 on3 on2 on1 on0 vctrl vbn vdd 0 sscp
Xcmp vsp vsn pen th6 th5 th4 th3 th2 th1 th0 sserr cmpa sgn vdd 0 sscmp
Xlpf vctrl frc1 frc0 pre pcal vlo vmid vhi vdd 0 lpf
Xmon vctrl vlo vhi refck vclo vchi vdd 0 vmon
Xpfd refck divck dzw up dn flag vdd 0 pfd
Xfcp up dn fllen vctrl vbn vdd 0 fllcp
* the ring's VCTRL gates (the four cells' and the replica's), as one gate load
Cvcg vctrl 0 {cvctrl}
* the logic's inputs: a flip-flop's pin each (about 0.6 fF)
Csserr sserr 0 0.6f
Ccmpa cmpa 0 0.6f
Csgn sgn 0 0.6f
Cvclo vclo 0 0.6f
Cvchi vchi 0 0.6f
Cflag flag 0 0.6f
Crefck refck 0 0.6f
* VSW starts at its operating point (read by the bench script from the ring's deck): its
* ladder has a 400 ns time constant (100 k x 2 pF x 2)
* The filter's integrating plate (lpf's node PLATE) and VCTRL start at the loop's settled
* state, vc0, where the oscillator runs at f0: the run starts with a phase error only
* (C2 sits behind its own series gate, lpf's node P2)
.ic v(vctrl)={vc0} v(xlpf.plate)={vc0} v(xlpf.p2)={vc0} v(phi)=0
.param vsw0=0.35
.ic v(vsw)={vsw0}
.save v(phi) v(ref) v(vctrl) v(xlpf.plate) v(smp) v(p0) v(n0) v(divck) v(vsp) v(vsn) v(up) v(dn) v(flag) v(sserr) v(ck) v(pen)
* steps of at most tmax (the bench script's 5 ps, 3 ps at the ff corners). The cap sets every step
* between the reference's edges; with a larger cap a step across a logic edge (refbuf's kit
* cells, pfd's flops, sscmp, sscp) leaves a NaN Newton iterate, BSIM-CMG having no limiting,
* and every shorter retry is NaN again: "Timestep too small", node ref being only the first
* node listed (doc/failures.md). KLU: the same waveforms as Sparse, about 10 % less CPU.
.option method=trap klu
.tran 1p {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(phi) v(ref) v(vctrl) v(xlpf.plate) v(smp) v(p0) v(n0) v(divck) v(vsp) v(vsn) v(up) v(dn) v(ck) v(pen)
echo RINGCLOCK DONE
.endc
.end
