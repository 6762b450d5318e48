sscmp bench: threshold DAC, CMPA / SSERR / SGN trip points, decision time, kick, input load
* The DAC: VRP - VRN (op, PEN low) at 27 codes, three about each major transition and
* the ends: LSB, range, steps (all 128 codes at tt: doc/blocks.md).
* Trip points: each trial is one cycle through a transmission gate (nfin 4 each, SMP
* 60 ps; an NMOS alone did not pass 0.34 V at ss) onto 7.3 fF holds, so the kick on a held node acts on the decision; PEN (a kit
* INVx2) rises 0.12 ns after SMP falls, high 0.25 ns. The latches start low (.nodeset,
* checked before PEN); the output is read 0.45 ns after PEN's rise. A bisection of 6
* steps over +-40 mV of the source's vd about the nominal threshold gives each trip point
* to 1.25 mV; the trip is the held vd (VSP - VSN just before PEN), as the switch's charge
* injection moves the held vd from the source's with the common mode.
* CMPA at codes 10, 64, 118 (common mode 0.16 V), 118 at 0.12 and 0.20 V and at the
* reference's own common mode (65/256 VDD); SSERR's lower side (vd < -T) at code 118;
* SGN at 0.16 V.
* Decision time: PEN's rise to CMPA's latch (HA at VDD/2) at 1 mV (source) over the trip; the
* evaluate window (PEN's rise to EVB's); kick on the holds; CMPA held after the window.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Vt6 thr6 0 0
Vt5 thr5 0 0
Vt4 thr4 0 0
Vt3 thr3 0 0
Vt2 thr2 0 0
Vt1 thr1 0 0
Vt0 thr0 0 0
Vcm cm 0 0.16
Vdt vdt 0 0
Bps vps 0 V = v(cm) + (v(vdt))/2
Bns vns 0 V = v(cm) - (v(vdt))/2
Vsmp smp 0 pwl(0 0 0.01n 0 0.02n {vdd} 0.07n {vdd} 0.08n 0)
Vsmpb smpb 0 pwl(0 {vdd} 0.01n {vdd} 0.02n 0 0.07n 0 0.08n {vdd})
Vpn pens0 0 pwl(0 {vdd} 0.19n {vdd} 0.21n 0 0.44n 0 0.46n {vdd})
Vpdc pens pens0 0
XDP 0 vdd pens pen INVx2_ASAP7_75t_R
NSWP vps smp vsph 0 nmos_lvt nfin=4
NSWN vns smp vsnh 0 nmos_lvt nfin=4
NSPP vps smpb vsph vdd pmos_lvt nfin=4
NSPN vns smpb vsnh vdd pmos_lvt nfin=4
Chp vsph 0 {7.3f*cscale}
Chn vsnh 0 {7.3f*cscale}
Vacp vsph vsp dc 0 ac 0
XCMP vsp vsnh pen thr6 thr5 thr4 thr3 thr2 thr1 thr0 sserr cmpa sgn vdd 0 sscmp
XL1 0 vdd sserr sserrb INVx1_ASAP7_75t_R
XL2 0 vdd cmpa cmpab INVx1_ASAP7_75t_R
XL3 0 vdd sgn sgnb INVx1_ASAP7_75t_R
C_w_vps vps 0 {0.15f*wscale}
C_w_vns vns 0 {0.15f*wscale}
C_w_smp smp 0 {0.15f*wscale}
C_w_smpb smpb 0 {0.15f*wscale}
C_w_pens pens 0 {0.15f*wscale}
C_w_vsph vsph 0 {0.15f*wscale}
C_w_sserrb sserrb 0 {0.15f*wscale}
C_w_cmpab cmpab 0 {0.15f*wscale}
C_w_sgnb sgnb 0 {0.15f*wscale}
.nodeset v(xcmp.ha)=0 v(xcmp.hab)={vdd} v(xcmp.hb)=0 v(xcmp.hbb)={vdd} v(xcmp.hs)=0 v(xcmp.hsb)={vdd}
.options method=trap rshunt=1e10
.control
let vv = @vdd[dc]
let lsb_nom = vv/128
* ---- the DAC ----
compose dcodes values 0 1 2 15 16 17 31 32 33 47 48 49 63 64 65 79 80 81 95 96 97 111 112 113 125 126 127
let nd = length(dcodes)
let dac = vector(nd)
let d = 0
while d lt nd
  let code = dcodes[d]
  let b = code
  let k = 0
  while k lt 7
    let bit = b - 2*floor(b/2)
    let b = floor(b/2)
    let vb = bit*vv
    if k = 0
      alter vt0 dc = vb
    end
    if k = 1
      alter vt1 dc = vb
    end
    if k = 2
      alter vt2 dc = vb
    end
    if k = 3
      alter vt3 dc = vb
    end
    if k = 4
      alter vt4 dc = vb
    end
    if k = 5
      alter vt5 dc = vb
    end
    if k = 6
      alter vt6 dc = vb
    end
    let k = k + 1
  end
  op
  let dac[d] = v(xcmp.vrp) - v(xcmp.vrn)
  destroy all
  let d = d + 1
end
let dac_lsb_mv = 1000*(dac[nd-1] - dac[0])/127
let dac_lsb_over_nom = (dac[nd-1] - dac[0])/127/lsb_nom
let steps = vector(nd-1)
let inl = vector(nd)
let i = 0
while i lt nd
  let inl[i] = (dac[i] - dac[0] - dcodes[i]*dac_lsb_mv/1000)/(dac_lsb_mv/1000)
  if i lt nd - 1
    let steps[i] = (dac[i+1] - dac[i])/(dcodes[i+1] - dcodes[i])/(dac_lsb_mv/1000)
  end
  let i = i + 1
end
let dac_step_min_lsb = vecmin(steps)
let dac_step_max_lsb = vecmax(steps)
let dac_min_mv = 1000*dac[0]
let dac_max_mv = 1000*dac[nd-1]
let dac_zero_mv = 1000*dac[13]
let dac_inl_lsb = vecmax(abs(inl))
print dac_lsb_mv dac_lsb_over_nom dac_step_min_lsb dac_step_max_lsb
print dac_min_mv dac_max_mv dac_zero_mv dac_inl_lsb
* ---- trip points: job = (output 1 CMPA / 2 SSERR / 3 SGN, code, common mode) ----
compose jout values 1 1 1 1 1 2 3 1
compose jcode values 10 64 118 118 118 118 64 118
compose jcm values 0.16 0.16 0.16 0.12 0.20 0.16 0.16 0.16
let jcm[7] = 65*vv/256
let nj = 8
let trip = vector(nj)
let srcv = vector(nj)
let preset_fail = 0
let trip_at_edge = 0
let j = 0
while j lt nj
  let code = jcode[j]
  let b = code
  let k = 0
  while k lt 7
    let bit = b - 2*floor(b/2)
    let b = floor(b/2)
    let vb = bit*vv
    if k = 0
      alter vt0 dc = vb
    end
    if k = 1
      alter vt1 dc = vb
    end
    if k = 2
      alter vt2 dc = vb
    end
    if k = 3
      alter vt3 dc = vb
    end
    if k = 4
      alter vt4 dc = vb
    end
    if k = 5
      alter vt5 dc = vb
    end
    if k = 6
      alter vt6 dc = vb
    end
    let k = k + 1
  end
  let tn = (code - 64)*vv/128
  let cmv = jcm[j]
  alter vcm dc = cmv
  let up = 1
  let centre = tn
  if jout[j] = 2
    let up = 0
    let centre = -tn
  end
  if jout[j] = 3
    let centre = 0
  end
  let dh = 0
  let lo = centre - 0.04
  let hi = centre + 0.04
  let it = 0
  while it lt 6
    let mid = (lo + hi)/2
    alter vdt dc = mid
    tran 2p 0.7n 0 2p
    if jout[j] = 1
      meas tran d0 find v(cmpa) at=0.15n
      meas tran dq find v(cmpa) at=0.65n
    end
    if jout[j] = 2
      meas tran d0 find v(sserr) at=0.15n
      meas tran dq find v(sserr) at=0.65n
    end
    if jout[j] = 3
      meas tran d0 find v(sgn) at=0.15n
      meas tran dq find v(sgn) at=0.65n
    end
    meas tran vph find v(vsp) at=0.18n
    meas tran vnh find v(vsnh) at=0.18n
    let dh = vph - vnh - mid
    if d0 gt vv/2
      let preset_fail = preset_fail + 1
    end
    let high = dq gt vv/2
    if high = up
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let it = it + 1
  end
  let trip[j] = (lo + hi)/2 + dh
  let srcv[j] = (lo + hi)/2
  if abs(srcv[j] - centre) gt 0.037
    let trip_at_edge = trip_at_edge + 1
  end
  let j = j + 1
end
let tnom = (jcode - 64)*vv/128
let cmpa_trip_c10_mv = 1000*trip[0]
let cmpa_trip_c64_mv = 1000*trip[1]
let cmpa_trip_c118_mv = 1000*trip[2]
let cmpa_trip_c118_cm120_mv = 1000*trip[3]
let cmpa_trip_c118_cm200_mv = 1000*trip[4]
let sserr_low_trip_c118_mv = 1000*trip[5]
let sgn_trip_mv = 1000*trip[6]
let cmpa_nom_c10_mv = 1000*tnom[0]
let cmpa_nom_c118_mv = 1000*tnom[2]
print cmpa_nom_c10_mv cmpa_nom_c118_mv
print cmpa_trip_c10_mv cmpa_trip_c64_mv cmpa_trip_c118_mv
print cmpa_trip_c118_cm120_mv cmpa_trip_c118_cm200_mv sserr_low_trip_c118_mv sgn_trip_mv
let cmpa_lsb_mv = 1000*(trip[2] - trip[0])/108
let cmpa_gain = (trip[2] - trip[0])/(tnom[2] - tnom[0])
let cmpa_gain_cm120 = (trip[3] - trip[1])/(tnom[2] - tnom[1])
let cmpa_gain_cm160 = (trip[2] - trip[1])/(tnom[2] - tnom[1])
let cmpa_gain_cm200 = (trip[4] - trip[1])/(tnom[2] - tnom[1])
let cmpa_gain_cmref = (trip[7] - trip[1])/(tnom[2] - tnom[1])
print cmpa_lsb_mv cmpa_gain cmpa_gain_cm120 cmpa_gain_cm160 cmpa_gain_cm200 cmpa_gain_cmref
print preset_fail trip_at_edge
* ---- decision time, window, kick and hold at code 118, common mode 0.16 V ----
alter vcm dc = 0.16
let vt = srcv[2] + 0.001
alter vdt dc = vt
tran 2p 1.6n 0 2p
meas tran tpen when v(pen)=0.5*vv rise=1
meas tran tdec when v(xcmp.ha)=0.5*vv rise=1
meas tran tend when v(xcmp.evb)=0.5*vv rise=1 from=0.3n
meas tran hold find v(cmpa) at=1.55n
meas tran vp0 find v(vsp) at=0.18n
meas tran vn0 find v(vsnh) at=0.18n
meas tran vp1 find v(vsp) at=0.46n
meas tran vn1 find v(vsnh) at=0.46n
meas tran vp2 find v(vsp) at=1.55n
meas tran vn2 find v(vsnh) at=1.55n
let t_dec_1mv_ps = 1e12*(tdec - tpen)
let eval_window_ps = 1e12*(tend - tpen)
let cmpa_hold = hold/vv
let kick_pen_diff_mv = 1000*((vp1 - vn1) - (vp0 - vn0))
let kick_pen_cm_mv = 1000*((vp1 + vn1) - (vp0 + vn0))/2
let kick_reset_diff_mv = 1000*((vp2 - vn2) - (vp0 - vn0))
let kick_reset_cm_mv = 1000*((vp2 + vn2) - (vp0 + vn0))/2
print t_dec_1mv_ps eval_window_ps cmpa_hold
print kick_pen_diff_mv kick_pen_cm_mv kick_reset_diff_mv kick_reset_cm_mv
destroy all
* ---- input load on VSP at 1 GHz (wire load 0.4 fF included): reset, then evaluated ----
alter vacp ac = 1
alter vdt dc = 0.05
op
ac lin 1 1g 1g
let cin_reset_ff = 1e15*abs(i(vacp)/v(vsp))/(2*pi*1e9)
print cin_reset_ff
destroy all
let vneg = -vv
alter vpdc dc = vneg
op
ac lin 1 1g 1g
let cin_eval_ff = 1e15*abs(i(vacp)/v(vsp))/(2*pi*1e9)
print cin_eval_ff
echo RINGCLOCK DONE
.endc
.end
