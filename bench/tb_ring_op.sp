tb_ring_op: ring operating point at 4.0 GHz, amplitude, common mode, current
* BAND code from .param band (17 at tt: the band whose VMID is nearest 4.0 GHz).
* Finds VCTRL for 4.0 GHz in that band by one secant step from VMID, then prints
* vctrl_4g, f_4g, amp_diff (peak differential, V), vcm (tap common mode), i_ring and
* p_ring (ring + ring_bias from VDD; tap loads on their own supply), t_rise / t_fall
* (20-80 % of one tap), v_rep (replica high level), v_sw, v_bp, v_hig.
.include header.spice
.include cells.spice
.include ip/ring.sp
.param vc=0.35 band=17
.param b4={floor(band/16)} b3={floor(band/8)-2*floor(band/16)} b2={floor(band/4)-2*floor(band/8)}
.param b1={floor(band/2)-2*floor(band/4)} b0={band-2*floor(band/2)}
VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VC vcs 0 {vc}
RC vcs VCTRL 10k
C_w_VCTRL_tb VCTRL 0 0.5f
RSW1 VDD VSW 100k
RSW2 VSW 0 100k
* BAND as static logic levels through 2 kohm
VB4 b4s 0 {vdd*b4}
VB3 b3s 0 {vdd*b3}
VB2 b2s 0 {vdd*b2}
VB1 b1s 0 {vdd*b1}
VB0 b0s 0 {vdd*b0}
RB4 b4s BAND4 2k
RB3 b3s BAND3 2k
RB2 b2s BAND2 2k
RB1 b1s BAND1 2k
RB0 b0s BAND0 2k
XR VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD 0 ring
.subckt tapload INP INN VDD
Nla dla INP sl VDD pmos_lvt nfin=4
Nlb dlb INN sl VDD pmos_lvt nfin=4
Rt VDD sl 3k
Rla dla 0 2k
Rlb dlb 0 2k
Cwa INP 0 0.5f
Cwb INN 0 0.5f
.ends tapload
XL0 P0 N0 VDDL tapload
XL1 P1 N1 VDDL tapload
XL2 P2 N2 VDDL tapload
XL3 P3 N3 VDDL tapload
.ic v(P0)=0.3 v(N0)=0.02
.options method=trap
.control
op
let vddv = v(VDD)
set vddv = $&vddv
destroy all
let va = 0.5*$vddv
set va = $&va
alterparam vc = $va
reset
tran 2p 3.5n
meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
let fa = 4/(t2-t1)
set fa = $&fa
destroy all
let vb = $va - 0.05
set vb = $&vb
alterparam vc = $vb
reset
tran 2p 3.5n
meas tran t1 when v(p0)=v(n0) rise=1 td=1.5n
meas tran t2 when v(p0)=v(n0) rise=5 td=1.5n
let fb = 4/(t2-t1)
set fb = $&fb
destroy all
let vx = $vb + (4e9 - $fb)*($va - $vb)/($fa - $fb)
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
meas tran v_rep avg v(xr.xb.rep) from=1.5n to=3.5n
meas tran v_sw avg v(vsw) from=1.5n to=3.5n
meas tran v_bp avg v(xr.vbp) from=1.5n to=3.5n
meas tran v_hig avg v(xr.vhig) from=1.5n to=3.5n
let swing_se = pmax - pmin
echo vctrl_4g = $vx
echo f_vmid = $fa
echo f_vmid_m50mv = $fb
print f_4g amp_diff vcm swing_se t_rise t_fall i_ring p_ring v_rep v_sw v_bp v_hig
.endc
.end
