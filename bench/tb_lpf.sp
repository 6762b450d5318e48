tb_lpf: force-path settling, precharge, the calibration path (PCAL) and released leakage
.include header.spice
.include cells.spice
* The real bias block supplies VLO/VMID/VHI. VCTRL carries the ring's control gates (20 fF),
* gate copies of vmon's and the pumps' loads (16 nmos_lvt fins) and the pump stand-in below;
* the taps carry vmon's comparator gates. FRC1/FRC0/PRE/PCAL come through 1k with 20 ps edges.
* Each force run starts with VCTRL, C1 and C2 at the start level (.ic), as a loop sitting there.
* settle_* = time from the FRC edge (50%) to the last time abs(VCTRL - tap) exceeds 2 mV.
* PCAL run: FRC = 11 and PCAL high together at 1 ns (PCAL must win), the pump stand-in
* (0.25 ns pulses each 4 ns, 0.185 uA average: code 16 at +-VDD/7) positive for 56 cycles,
* negative for 56, then PCAL and FRC fall (released). Cycle k spans 1.5 + 4k ns.
* Leakage: VCTRL held by Vk through Rk (1 ohm for the op points, 1e15 in the transients).
.param vc0=0.55 vp0=0.55 f1=0 f0=1 pr=0 pc=0 trel=1 ipk=2.96u
VDD VDD 0 {vdd}
Xb VLO VMID VHI VSW VBN VDD 0 bias
Xl VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD 0 lpf
Vk VK 0 0.35
Rk VK VCTRL 1e15
* constants for the control block: rscale, the pump's peak current
Vrs rsn 0 {rscale}
Vip ipn 0 {ipk}
* control inputs: logic-level PWL through 1k, 20 ps edges, switching at 1 ns; FRC falls at trel
Vf1 f1s 0 PWL(0 0 1n 0 1.02n {f1*vdd} {trel} {f1*vdd} {trel+20p} 0)
Vf0 f0s 0 PWL(0 0 1n 0 1.02n {f0*vdd} {trel} {f0*vdd} {trel+20p} 0)
Vpr prs 0 PWL(0 0 1n 0 1.02n {pr*vdd})
Vpc pcs 0 PWL(0 0 1n 0 1.02n {pc*vdd} {trel} {pc*vdd} {trel+20p} 0)
Rf1 f1s FRC1 1k
Rf0 f0s FRC0 1k
Rpr prs PRE 1k
Rpc pcs PCAL 1k
* pump stand-in (PCAL run only): one ring period of current each reference cycle, its sign
* + for cycles 0-55 and - for cycles 56-111
Vpq pq 0 PULSE(0 1 1.5n 20p 20p 0.23n 4n)
Vsg sg 0 PWL(0 0 1.5n 0 1.52n 1 225.5n 1 225.52n -1 449.5n -1 449.52n 0)
Bpump 0 VCTRL I = {pc*ipk}*v(pq)*v(sg)
* loads: ring gates on VCTRL, vmon/pump gates, vmon gates on the taps, ring_bias gates on VSW
Cring VCTRL 0 20f
Ngl 0 VCTRL 0 0 nmos_lvt nfin=16
Nglo 0 VLO 0 0 nmos_lvt nfin=4
Nghi 0 VHI 0 0 nmos_lvt nfin=4
Ngsw 0 VSW 0 0 nmos_lvt nfin=8
Nbn VBNd VBN 0 0 nmos_lvt nfin=12
NPbn VBNd VBNd VDD VDD pmos_lvt nfin=24
C_w_f1s f1s 0 {0.15f*wscale}
C_w_f0s f0s 0 {0.15f*wscale}
C_w_prs prs 0 {0.15f*wscale}
C_w_pcs pcs 0 {0.15f*wscale}
C_w_VBNd VBNd 0 {0.3f*wscale}
.ic v(VCTRL)={vc0} v(xl.PLATE)={vp0} v(xl.RB)={vc0} v(xl.P2)={vc0}
.options rshunt=1e12
.control
* tap voltages with the filter released (VCTRL held at 0.35 V through Rk); leakage of the released filter into VCTRL (Xk) at
* the window's taps, between them and at the compliance ends (positive: into the node)
alter rk = 1
op
let vmid0 = v(VMID)
let vlo0 = v(VLO)
let vhi0 = v(VHI)
echo "vlo_v = $&vlo0"
echo "vmid_v = $&vmid0"
echo "vhi_v = $&vhi0"
let vq1 = (vlo0 + vmid0)/2
let vq3 = (vmid0 + vhi0)/2
set vmidv = "$&vmid0"
set lv0 = 0.15
set lv1 = "$&vlo0"
set lv2 = "$&vq1"
set lv3 = "$&vmid0"
set lv4 = "$&vq3"
set lv5 = "$&vhi0"
set lv6 = 0.55
alter vk dc = $lv0
op
let il = i(vk)*1e9
set il0 = "$&il"
alter vk dc = $lv1
op
let il = i(vk)*1e9
set il1 = "$&il"
alter vk dc = $lv2
op
let il = i(vk)*1e9
set il2 = "$&il"
alter vk dc = $lv3
op
let il = i(vk)*1e9
set il3 = "$&il"
alter vk dc = $lv4
op
let il = i(vk)*1e9
set il4 = "$&il"
alter vk dc = $lv5
op
let il = i(vk)*1e9
set il5 = "$&il"
alter vk dc = $lv6
op
let il = i(vk)*1e9
set il6 = "$&il"
let lk = vector(7)
let lk[0] = $il0
let lk[1] = $il1
let lk[2] = $il2
let lk[3] = $il3
let lk[4] = $il4
let lk[5] = $il5
let lk[6] = $il6
let lwin = vecmax(abs(lk[1,5]))
let lall = vecmax(abs(lk))
echo "leak_015_na = $il0"
echo "leak_vlo_na = $il1"
echo "leak_vmid_na = $il3"
echo "leak_vhi_na = $il5"
echo "leak_055_na = $il6"
echo "leak_window_max_na = $&lwin"
echo "leak_max_na = $&lall"
* force runs, each from a start level: VLO from 0.55, VHI from 0.15, VMID from both,
* VLO from 0.15 and VHI from 0.55 (short steps)
alterparam vc0=0.55
alterparam vp0=0.55
alterparam f1=0
alterparam f0=1
alterparam pr=0
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 1p 40n 0 10p uic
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
alterparam pc=0
alterparam trel=1
reset
tran 5p 250n 0 10p uic
let errc = abs(v(VCTRL)-v(VMID))
let errp = abs(v(xl.PLATE)-v(VMID))
meas tran tedge WHEN v(PRE)=0.35 RISE=1
meas tran tlc WHEN errc=2m FALL=LAST
meas tran tlp WHEN errp=2m FALL=LAST
meas tran pl_end FIND v(xl.PLATE) AT=245n
meas tran vm_end FIND v(VMID) AT=245n
let pre_ns = (tlp-tedge)*1e9
let pre_vc_ns = (tlc-tedge)*1e9
let pre_off_mv = (pl_end-vm_end)*1e3
echo "pre_settle_plate_ns = $&pre_ns"
echo "pre_settle_vctrl_ns = $&pre_vc_ns"
echo "pre_plate_offset_mv = $&pre_off_mv"
destroy all
* PCAL: FRC = 11 and PCAL from 1 ns, the pump stand-in +/- 56 cycles each, released at 449.5 ns
alterparam vc0=0.35
alterparam vp0=0.35
alterparam f1=1
alterparam f0=1
alterparam pr=0
alterparam pc=1
alterparam trel=449.5n
reset
tran 2p 500n 0 20p uic
let dv = v(VCTRL) - $vmidv
meas tran rsc FIND v(rsn) AT=1n
meas tran ipa FIND v(ipn) AT=1n
meas tran ap8 AVG dv FROM=33.5n TO=225.5n
meas tran apf AVG dv FROM=161.5n TO=225.5n
meas tran ap9 AVG dv FROM=33.5n TO=37.5n
meas tran an8 AVG dv FROM=257.5n TO=449.5n
meas tran anf AVG dv FROM=385.5n TO=449.5n
meas tran an9 AVG dv FROM=257.5n TO=261.5n
meas tran rpmax MAX dv FROM=445.5n TO=449.5n
meas tran rpmin MIN dv FROM=445.5n TO=449.5n
meas tran c2a FIND v(xl.P2) AT=1n
meas tran c2b FIND v(xl.P2) AT=449n
meas tran pla FIND v(xl.PLATE) AT=1n
meas tran plb FIND v(xl.PLATE) AT=449n
meas tran plc FIND v(xl.PLATE) AT=495n
meas tran vcc FIND v(VCTRL) AT=495n
let iavg = ipa*0.25/4
let dvp = apf*1e3
let dvn = anf*1e3
let reff = (apf - anf)/(2*iavg)/1e3
let rerr = 100*((apf - anf)/(2*iavg)/(330e3*rsc) - 1)
let res_p = 100*(ap9 - apf)/(apf - anf)
let res_n = 100*(an9 - anf)/(apf - anf)
let cerr_p = 100*(ap8 - apf)/(apf - anf)
let cerr_n = 100*(an8 - anf)/(apf - anf)
let rip = (rpmax - rpmin)*1e3
let c2d = (c2b - c2a)*1e3
let pld = (plb - pla)*1e3
let plr = (plc - plb)*1e3
let vcr = (vcc - plc)*1e3
echo "pcal_dv_pos_mv = $&dvp"
echo "pcal_dv_neg_mv = $&dvn"
echo "pcal_reff_kohm = $&reff"
echo "pcal_reff_err_pct = $&rerr"
echo "pcal_resid_cyc8_pos_pct = $&res_p"
echo "pcal_resid_cyc8_neg_pct = $&res_n"
echo "pcal_count_err_pos_pct = $&cerr_p"
echo "pcal_count_err_neg_pct = $&cerr_n"
echo "pcal_ripple_mv = $&rip"
echo "pcal_c2_drift_mv = $&c2d"
echo "pcal_plate_drift_mv = $&pld"
echo "pcal_plate_release_mv = $&plr"
echo "pcal_vctrl_rel_mv = $&vcr"
destroy all
rusage time
echo RINGCLOCK DONE
.endc
.end
