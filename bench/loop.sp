ringclock loop: the whole PLL in transistors at N = 16 (4.0 GHz) from preset codes and VCTRL
* One run, driven by bench/loop_lock.py through ngspice's pipe mode: the phase part (pumps
* off, reference from 1 ns) runs until the ring's frequency has settled; the script then
* closes the switches below, which hold VCTRL and C1's plate at the value that gives
* 4.0 GHz while the ring runs free, raises SSEN with them (the pump's current goes into the
* preset source), places REF's next edge for the lock part's starting error, opens the
* switches and raises FLLEN after that edge's sample, and runs the ten locked cycles.
* The bench script sets the .params below (band, preset VCTRL, codes). Every analog block
* is its transistor schematic with stated wire loads; the logic's outputs are static levels
* here, since the logic (rtl/) holds them still through a locked run: BAND and PCODE preset, NSEL = 4
* (N = 16), SSEN high, DZW wide, FLLEN high, FRC released, PRE low, CNTEN low, PCAL and
* PSGN low, ONULL at the trim's code (128 on a matched die), THR at 0.7 of the sampler's peak.
.include header.spice
.include cells.spice
.include ip/ring.sp
.include ip/ringclock.sp
.param band4=1 band3=0 band2=0 band1=0 band0=0 vc0=0.35
.param pcode=16 ssen=1 fllen=1 tref0=1n ton=1 tstop=100n onull=128 thr=64
VDD vdd 0 {vdd}
* the reference: a 250 MHz square wave, 0..VDD, 25 ps edges, through 200 ohm
Vref refs 0 pulse(0 {vdd} {tref0} 25p 25p {2n-25p} 4n)
Rref refs ref 200
* the logic's static outputs: levels through 1 kohm, a logic driver's output resistance
.param p4='floor(pcode/16)' p3='floor(pcode/8)-2*floor(pcode/16)' p2='floor(pcode/4)-2*floor(pcode/8)'
.param p1='floor(pcode/2)-2*floor(pcode/4)' p0='pcode-2*floor(pcode/2)'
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
* NSEL = 4: N = 12 + 4 = 16
Vns2 ns2s 0 {vdd}
Rns2 ns2s ns2 1k
Vns1 ns1s 0 0
Rns1 ns1s ns1 1k
Vns0 ns0s 0 0
Rns0 ns0s ns0 1k
* SSEN and FLLEN low from the start: the loop powers up from its initial conditions with
* both pumps off, as the logic holds them until the reference runs. The script raises SSEN
* at the first preset, with the switches closed (sscp's first enable dumps charge onto
* VCTRL, which the preset source takes), and FLLEN at ton, after the lock part's first
* sampling instant and before PEN's pulse (pulses, not PWL, so that the script can move
* their edges in the paused run)
Vssen ssens 0 pulse(0 {ssen*vdd} {ton} 20p 20p 1 2)
Rssen ssens ssen 1k
Vfllen fllens 0 pulse(0 {fllen*vdd} {ton} 20p 20p 1 2)
Rfllen fllens fllen 1k
Vdzw dzws 0 {vdd}
Rdzw dzws dzw 1k
Vlow lows 0 0
Rfrc1 lows frc1 1k
Rfrc0 lows frc0 1k
Rpre lows pre 1k
Rcnten lows cnten 1k
Rpcal lows pcal 1k
Rpsgn lows psgn 1k
* ONULL (offset binary, 128 = none) and THR (offset binary, 64 = 0)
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
Xpll ref clkp clkn vctrl b4 b3 b2 b1 b0 pc4 pc3 pc2 pc1 pc0 ns2 ns1 ns0
+ ssen fllen dzw frc1 frc0 pre cnten pcal psgn on7 on6 on5 on4 on3 on2 on1 on0 th6 th5 th4 th3 th2 th1 th0
+ sserr vclo vchi flag divck cntck cntq1 cntq0 refck cmpa sgn vdd 0 ringclock
* The bench's preset of VCTRL and C1's plate between the phase and the lock part (as the
* .ic below presets them at the start): a source through two ideal switches, closed for
* wpre from tpre (the script closes them at the first preset and opens them at ton; until
* then they stay open).
* Off, each leaks under 1 fA (1e15 ohm); on, 1 ohm charges C1 (15 pF) in 15 ps.
.param vpre=0.35 tpre=1 wpre=0.3n
Vpre vpres 0 {vpre}
Spv vpres vctrl prec 0 swpre
Spp vpres xpll.xlpf.plate prec 0 swpre
Vprec prec 0 pulse(0 1 {tpre} 10p 10p {wpre} 2)
.model swpre sw vt=0.5 vh=0 ron=1 roff=1e15
* the ADC sampler's 30 fF on each side
Cclkp clkp 0 30f
Cclkn clkn 0 30f
* the logic's inputs: a flip-flop's D or clock pin each (about 0.6 fF)
Csserr sserr 0 0.6f
Cvclo vclo 0 0.6f
Cvchi vchi 0 0.6f
Cflag flag 0 0.6f
Cdivck divck 0 0.6f
Ccntck cntck 0 0.6f
Ccntq1 cntq1 0 0.6f
Ccntq0 cntq0 0 0.6f
Ccmpa cmpa 0 0.6f
Csgn sgn 0 0.6f
Crefck refck 0 0.6f
* preset: VCTRL and the filter's plate at the 4.0 GHz value; a kick starts the ring.
* The run starts from these initial conditions (uic) with the supply on: the whole loop
* has no operating point worth solving (an oscillator, dynamic flops) and ngspice spends
* minutes failing to find one.
* (C2 sits behind its own series gate, lpf's node P2)
.ic v(vctrl)={vc0} v(xpll.xlpf.plate)={vc0} v(xpll.xlpf.p2)={vc0} v(xpll.p0)=0.3 v(xpll.n0)=0.05
* VSW and VHIG start at their operating point (the bench script reads it from the ring's
* deck): VSW's ladder has a 400 ns time constant (100 k x 2 pF x 2). The ring replica's
* VBP node is left to its amplifier: forced at t = 0 against an amplifier starting from zero,
* a replica latched with no output at ss_cold (doc/failures.md).
.param vsw0=0.35 vhig0=0.7
.ic v(xpll.vsw)={vsw0} v(xpll.xring.vhig)={vhig0}
.save v(clkp) v(ref) v(divck) v(refck) v(vctrl) i(vdd) v(xpll.p0) v(xpll.n0) v(xpll.ck)
+ v(xpll.smp) v(xpll.vsp) v(xpll.vsn) v(flag) v(xpll.pen)
* steps of at most 3 ps (83 a 4 GHz cycle; every step at 2 ps took 709 s of CPU at tt):
* the ring's frequency moves with the step, but every figure of this run reads the ring
* against itself in the same run (presets, Kvco, the step), never against the ring bench
* (a 5 ps cap scatters the phase part's 1 ns frequency reads by +-60 ppm: at tt it had not
* settled within 50 ppm by 30 ns, on main d29d5fc's blocks)
.option method=trap klu
.tran 1p {tstop} 0 3p uic
.control
* the phase part's first look; bench/loop_lock.py sends the rest through the pipe
stop when time > 14n
run
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clkp) v(ref) v(divck) v(refck) v(vctrl) i(vdd) v(xpll.p0) v(xpll.n0) v(xpll.ck) v(xpll.smp) v(xpll.vsp) v(xpll.vsn) v(xpll.pen)
echo RINGCLOCK PAUSED
.endc
.end
