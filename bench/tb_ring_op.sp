tb_ring_op: ring at 4.0 GHz with its loop loads: band, VCTRL, amplitude, tail headroom, A_d
* The ring as the loop has it: sspd on tap 0 tracking (SMP held high), divbuf on tap 1,
* outbuf on tap 2 (30 fF a side), a second sspd on tap 3 as the dummy load (its antiphase
* sampler tracking: SMP low), bias making VSW, VCTRL through the filter's 10 kohm with C2.
* Band: from .param band (a first guess), one step band' = (16 + band) x 4.0 GHz / f - 16
* from the frequency at VMID (f follows the load's 16 + code LSB units), twice, clipped to
* 0..31. VCTRL: one secant step from VMID and VMID - 50 mV to 4.0 GHz in that band.
* At that point (3.5 ns runs, figures over 1.5-3.5 ns) it prints:
*   band_4g, vctrl_4g, f_4g, amp_diff (peak differential of tap 0, V), vcm, swing_se,
*   t_rise / t_fall (20-80 % of P0), i_ring / p_ring (ring + ring_bias from VDD; loads and
*   bias on VDDL), v_rep, v_sw, v_bp, v_hig, the replica's tail node v_tr and the cell's
*   tail node (mean v_t, lowest v_t_min), the taps' lowest level tap_min, and
*   ad_4g: the sampler's slope at the real tap, |d(VSP-VSN)/dt| at its zero crossings
*   (secant +-2 ps, 3 rising and 3 falling) over 2 pi f, V/rad (bench/model_bench.py's
*   A(0); a matched die settles with the held voltage at zero), tap_slope: the same on
*   tap 0 itself, and track_gain = ad_4g / tap_slope (the sampler's tracking).
.include header.spice
.include cells.spice
.include ip/ring.sp
.param vc=0.35 band=17
.param band4={floor(band/16)} band3={floor(band/8)-2*floor(band/16)} band2={floor(band/4)-2*floor(band/8)}
.param band1={floor(band/2)-2*floor(band/4)} band0={band-2*floor(band/2)}
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
Xbias vlo vmid vhi vsw vbn vddl 0 bias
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
* VCTRL through the loop filter's 10 kohm with the filter's C2 on it
Vc vcs 0 {vc}
Rc vcs vctrl {10k*rscale}
Cc vctrl 0 {0.3p*cscale}
Xring vctrl b4 b3 b2 b1 b0 vsw p0 n0 p1 n1 p2 n2 p3 n3 vdd 0 ring
* each tap carries its load in the loop (supplied from VDDL, so i(VDD) is the ring's own)
Xdbuf p1 n1 ck vddl 0 divbuf
Xout p2 n2 clkp clkn vddl 0 outbuf
Cckl ck 0 4f
Cclkp clkp 0 30f
Cclkn clkn 0 30f
* the sampler tracking: SMP high, SMPB low; the tap-3 copy's antiphase sampler tracking
Vsmp smp 0 {vdd}
Vsmpb smpb 0 0
Xpd p0 n0 smp smpb vsp vsn vddl 0 sspd
Xpdd p3 n3 smpb smp vdp vdn vddl 0 sspd
C_w_VDP vdp 0 {0.15f*wscale}
C_w_VDN vdn 0 {0.15f*wscale}
* sscp and sscmp input gates (as bench/tb_model_ring.sp)
Ccpp vsp 0 1.5f
Ccpn vsn 0 1.5f
.ic v(p0)=0.3 v(n0)=0.05
.options method=trap
.control
op
let vddv = v(vdd)
set vddv = $&vddv
let vm = v(vmid)
set vm = $&vm
destroy all
* ---- band: two steps from the frequency at VMID ----
alterparam vc = $vm
let it = 0
while it < 2
  reset
  tran 2p 3.5n
  meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
  meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
  let fm = 4/(t2-t1)
  let bcur = floor((16*v(b4s)[0] + 8*v(b3s)[0] + 4*v(b2s)[0] + 2*v(b1s)[0] + v(b0s)[0])/$vddv + 0.5)
  echo "band_try_$&it = $&bcur at f_vmid $&fm"
  let bn = floor((16 + bcur)*4e9/fm - 16 + 0.5)
  if bn > 31
    let bn = 31
  end
  if bn < 0
    let bn = 0
  end
  set bn = $&bn
  destroy all
  alterparam band = $bn
  let it = it + 1
end
* ---- VCTRL: secant from VMID and VMID - 50 mV ----
reset
tran 2p 3.5n
meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
let fa = 4/(t2-t1)
set fa = $&fa
destroy all
let vb = $vm - 0.05
set vb = $&vb
alterparam vc = $vb
reset
tran 2p 3.5n
meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
let fb = 4/(t2-t1)
set fb = $&fb
destroy all
let vx = $vb + (4e9 - $fb)*($vm - $vb)/($fa - $fb)
set vx = $&vx
alterparam vc = $vx
reset
tran 2p 3.5n
meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
let f_4g = 4/(t2-t1)
let vd = v(p0) - v(n0)
let vcmw = 0.5*(v(p0) + v(n0))
meas tran dmax max vd from=1.5n to=3.5n
meas tran dmin min vd from=1.5n to=3.5n
let amp_diff = (dmax - dmin)/2
meas tran vcm avg vcmw from=1.5n to=3.5n
meas tran pmax max v(p0) from=1.5n to=3.5n
meas tran pmin min v(p0) from=1.5n to=3.5n
let l20 = pmin + 0.2*(pmax-pmin)
let l80 = pmin + 0.8*(pmax-pmin)
set l20 = $&l20
set l80 = $&l80
meas tran r20 when v(p0)=$l20 rise=2 td=1.5n
meas tran r80 when v(p0)=$l80 rise=2 td=1.5n
meas tran f80 when v(p0)=$l80 fall=2 td=1.5n
meas tran f20 when v(p0)=$l20 fall=2 td=1.5n
let t_rise = r80 - r20
let t_fall = f20 - f80
meas tran iavg avg i(VDD) from=1.5n to=3.5n
let i_ring = -iavg
let p_ring = i_ring*$vddv
meas tran v_rep avg v(xring.xb.rep) from=1.5n to=3.5n
meas tran v_tr avg v(xring.xb.tr) from=1.5n to=3.5n
meas tran v_t avg v(xring.xc0.t) from=1.5n to=3.5n
meas tran v_t_min min v(xring.xc0.t) from=1.5n to=3.5n
meas tran v_sw avg v(vsw) from=1.5n to=3.5n
meas tran v_bp avg v(xring.vbp) from=1.5n to=3.5n
meas tran v_hig avg v(xring.vhig) from=1.5n to=3.5n
let tap_min = pmin
let swing_se = pmax - pmin
* A_d: the tracked held difference's slope at its zero crossings
let dh = v(vsp) - v(vsn)
let ssum = 0
let k = 1
while k < 4
  meas tran tzr when dh=0 rise=$&k td=1.5n
  meas tran tzf when dh=0 fall=$&k td=1.5n
  let ta = tzr - 2e-12
  let tb = tzr + 2e-12
  meas tran ha find dh at=$&ta
  meas tran hb find dh at=$&tb
  let ssum = ssum + (hb - ha)/4e-12
  let ta = tzf - 2e-12
  let tb = tzf + 2e-12
  meas tran ha find dh at=$&ta
  meas tran hb find dh at=$&tb
  let ssum = ssum + (ha - hb)/4e-12
  let k = k + 1
end
let ad_4g = ssum/6/(2*pi*f_4g)
* the same slope on the tap itself, V/rad: ad_4g / tap_slope is the sampler's track attenuation
let tsum = 0
let k = 1
while k < 4
  meas tran tzr when vd=0 rise=$&k td=1.5n
  meas tran tzf when vd=0 fall=$&k td=1.5n
  let ta = tzr - 2e-12
  let tb = tzr + 2e-12
  meas tran ha find vd at=$&ta
  meas tran hb find vd at=$&tb
  let tsum = tsum + (hb - ha)/4e-12
  let ta = tzf - 2e-12
  let tb = tzf + 2e-12
  meas tran ha find vd at=$&ta
  meas tran hb find vd at=$&tb
  let tsum = tsum + (ha - hb)/4e-12
  let k = k + 1
end
let tap_slope = tsum/6/(2*pi*f_4g)
let track_gain = ad_4g/tap_slope
let band_4g = floor((16*v(b4s)[0] + 8*v(b3s)[0] + 4*v(b2s)[0] + 2*v(b1s)[0] + v(b0s)[0])/$vddv + 0.5)
echo vctrl_4g = $vx
echo f_vmid = $fa
echo f_vmid_m50mv = $fb
print band_4g f_4g amp_diff ad_4g tap_slope track_gain vcm swing_se tap_min t_rise t_fall i_ring p_ring v_rep v_sw v_bp v_hig v_tr v_t v_t_min
.endc
.end
