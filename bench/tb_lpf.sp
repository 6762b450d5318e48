tb_lpf: force-path settling through the bias ladder, precharge, released leakage drift
.include header.spice
.include cells.spice
* The real bias block supplies VLO/VMID/VHI. VCTRL carries a gate copy of its loads (ring
* cells' control gates, ring_bias replica, vmon and pump drains: 96 nmos_lvt fins, estimate);
* the taps carry vmon's comparator gates. FRC1/FRC0/PRE come through 1k with 20 ps edges.
* Each force run starts with VCTRL and C1 at the start level (.ic), as a loop sitting there.
* settle_* = time from the FRC edge (50%) to the last time abs(VCTRL - tap) exceeds 2 mV.
.param vc0=0.55 vp0=0.35 f1=0 f0=1 pr=0 tstop=40n
VDD VDD 0 {vdd}
Xb VLO VMID VHI VSW VBN VDD 0 bias
Xl VCTRL FRC1 FRC0 PRE VLO VMID VHI VDD 0 lpf
* control inputs: logic-level PWL through 1k, 20 ps edges, switching at 1 ns
Vf1 f1s 0 PWL(0 0 1n 0 1.02n {f1*vdd})
Vf0 f0s 0 PWL(0 0 1n 0 1.02n {f0*vdd})
Vpr prs 0 PWL(0 0 1n 0 1.02n {pr*vdd})
Rf1 f1s FRC1 1k
Rf0 f0s FRC0 1k
Rpr prs PRE 1k
* loads: ring/vmon/pump gates on VCTRL, vmon gates on the taps, ring_bias/isobuf gates on VSW
Ngl 0 VCTRL 0 0 nmos_lvt nfin=96
Nglo 0 VLO 0 0 nmos_lvt nfin=4
Nghi 0 VHI 0 0 nmos_lvt nfin=4
Ngsw 0 VSW 0 0 nmos_lvt nfin=8
Nbn VBNd VBN 0 0 nmos_lvt nfin=12
NPbn VBNd VBNd VDD VDD pmos_lvt nfin=24
C_w_f1s f1s 0 {0.15f*wscale}
C_w_f0s f0s 0 {0.15f*wscale}
C_w_prs prs 0 {0.15f*wscale}
C_w_VBNd VBNd 0 {0.3f*wscale}
.ic v(VCTRL)={vc0} v(xl.PLATE)={vp0} v(xl.RB)={vc0}
.control
* tap voltages with the filter released
op
let vmid0 = v(VMID)
let vlo0 = v(VLO)
let vhi0 = v(VHI)
echo "vlo_v = $&vlo0"
echo "vmid_v = $&vmid0"
echo "vhi_v = $&vhi0"
* force runs, each from a start level: VLO from 0.55, VHI from 0.15, VMID from both,
* VLO from 0.15 and VHI from 0.55 (short steps)
alterparam vc0=0.55
alterparam vp0=0.55
alterparam f1=0
alterparam f0=1
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VLO))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_lo_from_hi = $&s_ns"
echo "err_end_mv_lo_from_hi = $&e_mv"
destroy all
alterparam vc0=0.15
alterparam vp0=0.15
alterparam f1=1
alterparam f0=0
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VHI))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_hi_from_lo = $&s_ns"
echo "err_end_mv_hi_from_lo = $&e_mv"
destroy all
alterparam vc0=0.55
alterparam vp0=0.55
alterparam f1=1
alterparam f0=1
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VMID))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_mid_from_hi = $&s_ns"
echo "err_end_mv_mid_from_hi = $&e_mv"
destroy all
alterparam vc0=0.15
alterparam vp0=0.15
alterparam f1=1
alterparam f0=1
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VMID))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_mid_from_lo = $&s_ns"
echo "err_end_mv_mid_from_lo = $&e_mv"
destroy all
alterparam vc0=0.15
alterparam vp0=0.15
alterparam f1=0
alterparam f0=1
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VLO))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_lo_from_lo = $&s_ns"
echo "err_end_mv_lo_from_lo = $&e_mv"
destroy all
alterparam vc0=0.55
alterparam vp0=0.55
alterparam f1=1
alterparam f0=0
alterparam pr=0
reset
tran 1p 40n 0 2p uic
let err = abs(v(VCTRL)-v(VHI))
let fsum = v(FRC1)+v(FRC0)
meas tran tedge WHEN fsum=0.35 RISE=1
meas tran tlast WHEN err=2m FALL=LAST
meas tran errend FIND err AT=39n
let s_ns = (tlast-tedge)*1e9
let e_mv = errend*1e3
echo "settle_ns_hi_from_hi = $&s_ns"
echo "err_end_mv_hi_from_hi = $&e_mv"
destroy all
* precharge from 0 V (power-up): plate and VCTRL to VMID
alterparam vc0=0
alterparam vp0=0
alterparam f1=0
alterparam f0=0
alterparam pr=1
reset
tran 5p 400n 0 20p uic
let errc = abs(v(VCTRL)-v(VMID))
let errp = abs(v(xl.PLATE)-v(VMID))
meas tran tedge WHEN v(PRE)=0.35 RISE=1
meas tran tlc WHEN errc=2m FALL=LAST
meas tran tlp WHEN errp=2m FALL=LAST
meas tran pl_end FIND v(xl.PLATE) AT=390n
meas tran vm_end FIND v(VMID) AT=390n
let pre_ns = (tlp-tedge)*1e9
let pre_vc_ns = (tlc-tedge)*1e9
let pre_off_mv = (pl_end-vm_end)*1e3
echo "pre_settle_plate_ns = $&pre_ns"
echo "pre_settle_vctrl_ns = $&pre_vc_ns"
echo "pre_plate_offset_mv = $&pre_off_mv"
destroy all
* released leakage drift over 1 us, VCTRL and C1 at the compliance ends
foreach vst 0.55 0.15
  alterparam vc0=$vst
  alterparam vp0=$vst
  alterparam f1=0
  alterparam f0=0
  alterparam pr=0
  reset
  tran 100p 1.1u 0 1n uic
  meas tran va FIND v(VCTRL) AT=0.1u
  meas tran vb FIND v(VCTRL) AT=1.1u
  let dr = (vb-va)*1e3
  let il = (vb-va)*30.3e-12/1e-6*1e9
  if $vst eq 0.55
    echo "drift_1us_at_055_mv = $&dr"
    echo "leak_at_055_na = $&il"
  else
    echo "drift_1us_at_015_mv = $&dr"
    echo "leak_at_015_na = $&il"
  end
  destroy all
end
.endc
.end
