tb_dr7: ring + sspd on tap 0 at 4.0 GHz (DR-7, R6-1): held VSP-VSN against sampling phase, ring edge shift per sample
* Two transients from the same initial conditions (uic + .ic):
*   run 1 "free":   REF held low, no SMP pulse, 14 ns; gives the ring's period T0 (crossings
*                   over 9-14 ns), the tap's open slope, and the undisturbed crossings;
*   run 2 "kicked": REF pulsing with period 16*T0*(1 + 1/(16 ns)), so the sampling instant walks
*                   1/ns of an output period (22.5 degrees at ns = 16) per reference cycle, ns samples
*                   over one period.
* Per sample k: tap phase at SMP's fall (from the tap's rising differential zero crossings
* around it), held VSP-VSN 100 ps after SMP's fall, and the ring's edge shift that sample
* caused. Shift: sample 0 against the free run's own crossings (change of kicked - free
* from the last crossing before REF edge 0 to the last before edge 1); samples 1..15 from
* the kicked run alone: a line through the quiet crossings after sample k (5th crossing after
* its REF edge to the last before the next) against the line through those after sample
* k-1, both read at SMP's fall of sample k. The ring is still settling slowly (period
* +0.003 ps over 5-13 ns, +0.0004 ps over 13-69 ns at tt), so a free run extended by a line
* would show a false shift of ~50 fs a sample; each line fits its crossings to < 0.5 fs rms.
* Loads as at the top level: sspd (with its antiphase dummy) on tap 0, divbuf on tap 1 (its CK
* clocks refbuf's PEN), outbuf on tap 2 (30 fF a side), a second sspd on tap 3 as the dummy
* load, held with its antiphase sampler tracking (SMP at VSS, SMPB at VDD), so tap 3 carries
* one hold a side and no kick; bias makes VSW; refbuf makes SMP/SMPB/PEN from REF behind
* 200 ohm. BAND and VCTRL: .param below, from bench/tb_ring_op.sp at the corner.
* R6-1's comparison (an unshorted dummy): the same deck on a cells.spice whose sspd has no Nsh.
.include header.spice
.include cells.spice
.include ip/ring.sp
.param band4=1 band3=0 band2=1 band1=0 band0=1 vc=0.3357
* t1: first REF rise (after start-up); tref: REF period (set by the control block); refon: 0 holds REF low
.param t1=5n tref=4.015625n refon=0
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
* VCTRL held: a source through the filter's 10 kohm, with the filter's C2 on the node
Vc vcs 0 {vc}
Rc vcs vctrl {10k*rscale}
Cc vctrl 0 {0.3p*cscale}
Xring vctrl b4 b3 b2 b1 b0 vsw p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
* tap loads as in ringclock.sp
Xdbuf p1 n1 ck vdd 0 divbuf
Xout p2 n2 clkp clkn vdd 0 outbuf
Xpdd p3 n3 0 vdd vdp vdn vdd 0 sspd
* divbuf's load: the divider's clock network, ~4 fF (divbuf.sp, driver sizing); outbuf's: the ADC, 30 fF a side
Cckl ck 0 4f
Cclkp clkp 0 30f
Cclkn clkn 0 30f
* top-level routes (as ringclock.sp)
C_w_SMP smp 0 {0.3f*wscale}
C_w_SMPB smpb 0 {0.3f*wscale}
C_w_PEN pen 0 {0.3f*wscale}
C_w_VDP vdp 0 {0.15f*wscale}
C_w_VDN vdn 0 {0.15f*wscale}
* reference: 0..VDD, 25 ps edges, behind 200 ohm; refon = 0 holds it at 0 V (same breakpoints)
Vref refs 0 pulse(0 {refon*vdd} {t1} 25p 25p {tref/2-25p} {tref})
Rsrc refs ref 200
Xrb ref ck smp smpb pen refck vdd 0 refbuf
Xpd p0 n0 smp smpb vsp vsn vdd 0 sspd
* sscp and sscmp input gates (transistor stand-in, ~1.5 fF a side, channel at a pair's source
* ~0.55 V; Cgg ~50 aF a fin, doc/devtables.md): 24 + 6 fins a side. The blocks as drawn have
* 2 + 4 fins a side, so this load is heavier than the real one.
Vcp cps 0 0.55
Ncpp cps vsp cps vdd pmos_lvt nfin=24
Ncpn cps vsn cps vdd pmos_lvt nfin=24
Ncmp cps vsp cps vdd pmos_lvt nfin=6
Ncmn cps vsn cps vdd pmos_lvt nfin=6
* PEN and REFCK loads (as tb_sampler.sp)
Xlp1 0 vdd pen lp1 INVx1_ASAP7_75t_R
C_w_lp1 lp1 0 0.15f
Xff1 0 vdd refck 0 q1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vdd refck 0 q2 DFFHQNx1_ASAP7_75t_R
C_w_q1 q1 0 0.15f
C_w_q2 q2 0 0.15f
* the loop has no useful DC point (and refbuf's cells none at all: sampler notes F1): uic, with
* the slow nodes started near their values and one ring tap kicked.
.ic v(vdd)={vdd} v(p0)=0.3 v(n0)=0.05 v(vsw)={vdd/2} v(vctrl)={vc} v(xring.vhig)={vdd}
+ v(xring.vbp)={vdd-0.37}
+ v(b4s)={band4*vdd} v(b3s)={band3*vdd} v(b2s)={band2*vdd} v(b1s)={band1*vdd} v(b0s)={band0*vdd}
+ v(b4)={band4*vdd} v(b3)={band3*vdd} v(b2)={band2*vdd} v(b1)={band1*vdd} v(b0)={band0*vdd} v(vcs)={vc}
.options method=trap
.control
* ns: samples over one ring period (8 for the shorter comparison runs)
let ns = 16
set nss = 16
set tfree = 14e-9
let tfree = 14e-9
let tzs = 2e-9
* ---------------- run 1: free ring, REF held low ----------------
alterparam refon = 0
reset
tran 1p $tfree 0 1p uic
let ns = $nss
let vd = v(p0) - v(n0)
let tzf = vector(400)
let nzf = 0
let tp = tzs
while tp < tfree - 0.3e-9
  let tz = 0
  meas tran tz when vd=0 rise=1 td=$&tp
  if tz > tp
    let tzf[nzf] = tz
    let nzf = nzf + 1
    let tp = tz + 50e-12
  else
    let tp = tfree
  end
end
let t1v = 5e-9
* period: least-squares line through the crossings after 9 ns
let ja = 0
while tzf[ja] < 9e-9
  let ja = ja + 1
end
let sj = 0
let st = 0
let sjj = 0
let sjt = 0
let nf = 0
let j = ja
while j < nzf
  let sj = sj + j
  let st = st + tzf[j]
  let sjj = sjj + j*j
  let sjt = sjt + j*tzf[j]
  let nf = nf + 1
  let j = j + 1
end
let t0 = (nf*sjt - sj*st)/(nf*sjj - sj*sj)
let f_ring_ghz = 1e-9/t0
let tref = 16*t0*(1 + 1/(16*ns))
set trefs = $&tref
* tap 0, free: slope at its zero crossings (V/rad, +-2 ps secant): A_d if the hold tracked ideally
let sr = 0
let sf = 0
let k = 1
while k < 9
  meas tran tzr when vd=0 rise=$&k td=$&t1v
  meas tran tzd when vd=0 fall=$&k td=$&t1v
  let ta = tzr - 2e-12
  let tb = tzr + 2e-12
  meas tran va find vd at=$&ta
  meas tran vb find vd at=$&tb
  let sr = sr + (vb - va)/4e-12/8
  let ta = tzd - 2e-12
  let tb = tzd + 2e-12
  meas tran va find vd at=$&ta
  meas tran vb find vd at=$&tb
  let sf = sf + (va - vb)/4e-12/8
  let k = k + 1
end
let ad_tap_up = sr*t0/(2*pi)
let ad_tap_dn = sf*t0/(2*pi)
meas tran vdmax max vd from=$&t1v to=$&tfree
meas tran vdmin min vd from=$&t1v to=$&tfree
let tap_peak_mv = 500*(vdmax - vdmin)
echo "run free done"
echo "f_ring_ghz = $&f_ring_ghz"
echo "tref_ns = $&tref"
echo "tap_peak_diff_mv = $&tap_peak_mv"
echo "ad_tap_up = $&ad_tap_up"
echo "ad_tap_dn = $&ad_tap_dn"
* ---------------- run 2: REF pulsing, same initial conditions ----------------
alterparam refon = 1
alterparam tref = $trefs
reset
let tkick = t1v + ns*tref + 0.4e-9
set tkicks = $&tkick
tran 1p $tkicks 0 1p uic
let ns = $nss
* from here on every vector lives in this run's plot; run 1's are read as tran1.<name>
let tkick = $tkicks
let tzf = tran1.tzf
let nzf = tran1.nzf
let t0 = tran1.t0
let tref = tran1.tref
let t1v = 5e-9
let vd = v(p0) - v(n0)
let dvh = v(vsp) - v(vsn)
let tzk = vector(400)
let nzk = 0
let tp = 2e-9
while tp < tkick - 0.3e-9
  let tz = 0
  meas tran tz when vd=0 rise=1 td=$&tp
  if tz > tp
    let tzk[nzk] = tz
    let nzk = nzk + 1
    let tp = tz + 50e-12
  else
    let tp = tkick
  end
end
* per sample: last crossing before REF edge k (jbf), SMP's edges, held value, tap phase,
* fractional crossing index at SMP's fall (jfs)
let held = vector(ns)
let pena = vector(ns)
let penw = vector(ns)
meas tran vhalf find v(vdd) at=1n
let vhalf = 0.5*vhalf
let ph = vector(ns)
let wid = vector(ns)
let jfs = vector(ns)
let jbf = vector(ns+1)
let k = 0
while k < ns+1
  let te = t1v + k*tref
  let j = 0
  while (j + 1 < nzk) & (tzk[j+1] < te)
    let j = j + 1
  end
  let jbf[k] = j
  if k < ns
    meas tran tsr when v(smp)=0.5*vdd rise=1 td=$&te
    meas tran tsf when v(smp)=0.5*vdd fall=1 td=$&te
    let th = tsf + 100e-12
    meas tran hv find dvh at=$&th
    let held[k] = hv
    let wid[k] = tsf - tsr
    meas tran tpr when v(pen)=$&vhalf rise=1 td=$&te
    meas tran tpf when v(pen)=$&vhalf fall=1 td=$&tpr
    let pena[k] = tpr - tsf
    let penw[k] = tpf - tpr
    let j = 0
    while (j + 1 < nzk) & (tzk[j+1] < tsf)
      let j = j + 1
    end
    let fr = (tsf - tzk[j])/(tzk[j+1] - tzk[j])
    let ph[k] = 360*fr
    let jfs[k] = j + fr
  end
  let k = k + 1
end
* a line t = ic + sl*j through the quiet crossings of each interval
let sl = vector(ns)
let ic = vector(ns)
let rsq = 0
let nr = 0
let k = 0
while k < ns
  let i0 = jbf[k] + 5
  let i1 = jbf[k+1]
  let sj = 0
  let st = 0
  let sjj = 0
  let sjt = 0
  let nf = 0
  let j = i0
  while j <= i1
    let sj = sj + j
    let st = st + tzk[j]
    let sjj = sjj + j*j
    let sjt = sjt + j*tzk[j]
    let nf = nf + 1
    let j = j + 1
  end
  let sl[k] = (nf*sjt - sj*st)/(nf*sjj - sj*sj)
  let ic[k] = (st - sl[k]*sj)/nf
  let j = i0
  while j <= i1
    let rsq = rsq + (tzk[j] - ic[k] - sl[k]*j)^2
    let nr = nr + 1
    let j = j + 1
  end
  let k = k + 1
end
let line_rms_fs = 1e15*sqrt(rsq/nr)
* shifts: sample 0 against the free run, samples 1..15 line against line at SMP's fall
let shift = vector(ns)
let i0 = jbf[0]
let i1 = jbf[1]
let shift[0] = (tzk[i1] - tzf[i1]) - (tzk[i0] - tzf[i0])
let k = 1
while k < ns
  let shift[k] = (ic[k] + sl[k]*jfs[k]) - (ic[k-1] + sl[k-1]*jfs[k])
  let k = k + 1
end
let shift_fs = 1e15*shift
let shift_mdeg = 360e3*shift/t0
let held_mv = 1e3*held
let k = 0
while k < ns
  let a = ph[k]
  let b = held_mv[k]
  let c = shift_fs[k]
  let d = shift_mdeg[k]
  echo "phase_deg_$&k = $&a"
  echo "held_mv_$&k = $&b"
  echo "shift_fs_$&k = $&c"
  echo "shift_mdeg_$&k = $&d"
  let k = k + 1
end
* A_d: secant slope across each zero crossing of the held curve (measured phase step);
* the zero crossing's tap phase, and the edge shift interpolated there (the lock points)
let ad_up = 0
let ad_dn = 0
let zc_up_deg = -1
let zc_dn_deg = -1
let sh_up_fs = 0
let sh_dn_fs = 0
let k = 0
while k < ns
  let kn = k + 1
  if kn > ns-1
    let kn = 0
  end
  let dph = ph[kn] - ph[k]
  if dph < 0
    let dph = dph + 360
  end
  let x = -held[k]/(held[kn] - held[k])
  let zc = ph[k] + x*dph
  if zc >= 360
    let zc = zc - 360
  end
  let sz = shift_fs[k] + x*(shift_fs[kn] - shift_fs[k])
  if (held[k] < 0) & (held[kn] >= 0)
    let ad_up = (held[kn] - held[k])/(dph*pi/180)
    let zc_up_deg = zc
    let sh_up_fs = sz
  end
  if (held[k] > 0) & (held[kn] <= 0)
    let ad_dn = (held[k] - held[kn])/(dph*pi/180)
    let zc_dn_deg = zc
    let sh_dn_fs = sz
  end
  let k = k + 1
end
let held_max_mv = vecmax(held_mv)
let held_min_mv = vecmin(held_mv)
let held_offset_mv = mean(held_mv)
let shift_avg_fs = mean(shift_fs)
let shift_avg_mdeg = mean(shift_mdeg)
let shift_max_fs = vecmax(shift_fs)
let shift_min_fs = vecmin(shift_fs)
let smp_width_ps = 1e12*mean(wid)
let pen_after_smp_min_ps = 1e12*vecmin(pena)
let pen_after_smp_max_ps = 1e12*vecmax(pena)
let pen_width_min_ps = 1e12*vecmin(penw)
let pen_width_max_ps = 1e12*vecmax(penw)
let zc_sep_deg = zc_dn_deg - zc_up_deg
if zc_sep_deg < 0
  let zc_sep_deg = zc_sep_deg + 360
end
* reference spur if a lock point's shift s repeats each cycle (phase sawtooth of s peak to
* peak, fundamental s/pi rad): 20 log10(s/T0)
let spur_up_dbc = 20*log10(abs(sh_up_fs)*1e-15/t0 + 1e-12)
let spur_dn_dbc = 20*log10(abs(sh_dn_fs)*1e-15/t0 + 1e-12)
let fr = tran1.f_ring_ghz
let ai_up = tran1.ad_tap_up
let ai_dn = tran1.ad_tap_dn
echo "figures"
echo "f_ring_ghz = $&fr"
echo "tref_ns = $&tref"
echo "smp_width_ps = $&smp_width_ps"
echo "ad_up = $&ad_up"
echo "ad_dn = $&ad_dn"
echo "ad_tap_up = $&ai_up"
echo "ad_tap_dn = $&ai_dn"
echo "held_max_mv = $&held_max_mv"
echo "held_min_mv = $&held_min_mv"
echo "held_offset_mv = $&held_offset_mv"
echo "zc_up_deg = $&zc_up_deg"
echo "zc_dn_deg = $&zc_dn_deg"
echo "zc_sep_deg = $&zc_sep_deg"
echo "shift_avg_fs = $&shift_avg_fs"
echo "shift_avg_mdeg = $&shift_avg_mdeg"
echo "shift_max_fs = $&shift_max_fs"
echo "shift_min_fs = $&shift_min_fs"
echo "shift_at_zc_up_fs = $&sh_up_fs"
echo "shift_at_zc_dn_fs = $&sh_dn_fs"
echo "line_rms_fs = $&line_rms_fs"
echo "pen_after_smp_min_ps = $&pen_after_smp_min_ps"
echo "pen_after_smp_max_ps = $&pen_after_smp_max_ps"
echo "pen_width_min_ps = $&pen_width_min_ps"
echo "pen_width_max_ps = $&pen_width_max_ps"
echo "spur_up_dbc = $&spur_up_dbc"
echo "spur_dn_dbc = $&spur_dn_dbc"
.endc
.end
