tb_sscp: transconductance per code, full scale, offset, off leakage
.include header.spice
.include cells.spice
* VBN comes from the real bias block. VSP/VSN are held levels (common mode 0.2 V) through 5k,
* the sampler switch's order of on-resistance. VCTRL is held at 0.35 V by a source: at DC the
* filter's 30 pF node is a voltage, and the source reads the pump's current (positive = into
* VCTRL). Logic inputs come through 1k from logic levels.
* gm_eff = slope at zero input from +-10 mV; full scale at +-0.3 V; offset = current at zero input.
.param b4=1 b3=0 b2=0 b1=0 b0=0 pen=1 ssen=1 vc=0.35 vcm=0.2
VDD VDD 0 {vdd}
Xb VLO VMID VHI VSW VBN VDD 0 bias
Vsup VDD VDDP 0
Xp VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCTRL VBN VDDP 0 sscp
* held inputs: VSP = vcm + vd/2, VSN = vcm - vd/2
Vd vdn 0 0
Vcm cm 0 {vcm}
Esp spx cm vdn 0 0.5
Esn snx cm vdn 0 -0.5
Rsp spx VSP 5k
Rsn snx VSN 5k
* filter node
Vout VCTRL 0 {vc}
* logic through 1k
Vb4 p4s 0 {b4*vdd}
Vb3 p3s 0 {b3*vdd}
Vb2 p2s 0 {b2*vdd}
Vb1 p1s 0 {b1*vdd}
Vb0 p0s 0 {b0*vdd}
* PEN: held for the DC analyses; in the transient it drops for 250 ps each 4 ns reference cycle
Vpen pens 0 PULSE({pen*vdd} 0 3.9n 20p 20p 210p 4n)
Vssen ssens 0 {ssen*vdd}
R4 p4s PCODE4 1k
R3 p3s PCODE3 1k
R2 p2s PCODE2 1k
R1 p1s PCODE1 1k
R0 p0s PCODE0 1k
Rpe pens PEN 1k
Rss ssens SSEN 1k
.control
* code 16
dc Vd -0.3 0.3 0.01
let iout = i(Vout)*1e6
meas dc ip FIND iout AT=0.01
meas dc im FIND iout AT=-0.01
meas dc i0 FIND iout AT=0
meas dc ifp FIND iout AT=0.3
meas dc ifm FIND iout AT=-0.3
meas dc iap FIND iout AT=0.25
meas dc iam FIND iout AT=-0.25
let gm16 = (ip-im)/0.02
let lin_p = (iap-i0)/(gm16*0.25)
let lin_m = (iam-i0)/(gm16*-0.25)
echo "gm_eff_code16_uA_per_V = $&gm16"
echo "ifs_code16_p300mV_uA = $&ifp"
echo "ifs_code16_m300mV_uA = $&ifm"
echo "i_code16_p250mV_uA = $&iap"
echo "i_code16_m250mV_uA = $&iam"
echo "lin_ratio_p250mV = $&lin_p"
echo "lin_ratio_m250mV = $&lin_m"
echo "ioffset_code16_uA = $&i0"
destroy all
* code 1
alterparam b4=0
alterparam b0=1
reset
dc Vd -0.02 0.02 0.01
let iout = i(Vout)*1e6
meas dc ip FIND iout AT=0.01
meas dc im FIND iout AT=-0.01
let gm1 = (ip-im)/0.02
echo "gm_eff_code1_uA_per_V = $&gm1"
destroy all
* code 31
alterparam b4=1
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
reset
dc Vd -0.3 0.3 0.01
let iout = i(Vout)*1e6
meas dc ip FIND iout AT=0.01
meas dc im FIND iout AT=-0.01
meas dc ifp FIND iout AT=0.3
let gm31 = (ip-im)/0.02
echo "gm_eff_code31_uA_per_V = $&gm31"
echo "ifs_code31_p300mV_uA = $&ifp"
destroy all
* compliance: code 16 at +-0.25 V with VCTRL at 0.15 and 0.55
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
foreach vcx 0.15 0.55
  alterparam vc=$vcx
  reset
  dc Vd -0.25 0.25 0.01
  let iout = i(Vout)*1e6
  meas dc ip FIND iout AT=0.01
  meas dc im FIND iout AT=-0.01
  let gmv = (ip-im)/0.02
  echo "gm_eff_code16_uA_per_V_vctrl_$vcx = $&gmv"
  meas dc iap FIND iout AT=0.25
  meas dc iam FIND iout AT=-0.25
  echo "i_code16_p250mV_uA_vctrl_$vcx = $&iap"
  echo "i_code16_m250mV_uA_vctrl_$vcx = $&iam"
  destroy all
end
* off leakage: PEN low, code 31, worst of VCTRL 0.15/0.55 and input +-0.3 V
alterparam pen=0
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
foreach vcx 0.15 0.55
  alterparam vc=$vcx
  reset
  dc Vd -0.3 0.3 0.3
  let ilk = i(Vout)*1e9
  meas dc lkp FIND ilk AT=0.3
  meas dc lkm FIND ilk AT=-0.3
  echo "ileak_pen_low_p300mV_nA_vctrl_$vcx = $&lkp"
  echo "ileak_pen_low_m300mV_nA_vctrl_$vcx = $&lkm"
  destroy all
end
* PEN pulsing at the reference rate (low 250 ps of 4 ns), code 16, VCTRL held at 0.35 V:
* charge the steering adds per cycle (glitch) = (charge over 8 cycles - DC current x on-time)/8,
* and the effective duty d_eff = average current / DC current, beside PEN's own duty d_pen
alterparam pen=1
alterparam vc=0.35
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
alter Vd dc=0
op
let idc0 = i(Vout)
set idcv = "$&idc0"
tran 1p 40n 0 1p
let idc = $idcv
meas tran qc INTEG i(Vout) FROM=7.9n TO=39.9n
meas tran tl1 WHEN v(PEN)=0.35 FALL=2
meas tran th1 WHEN v(PEN)=0.35 RISE=2
let ton = 4e-9-(th1-tl1)
let qg_fc = (qc-idc*8*ton)/8*1e15
echo "q_glitch_per_cycle_fc_vd_0 = $&qg_fc"
destroy all
alter Vd dc=0.25
op
let idc0 = i(Vout)
set idcv = "$&idc0"
tran 1p 40n 0 1p
let idc = $idcv
meas tran qc INTEG i(Vout) FROM=7.9n TO=39.9n
meas tran tl1 WHEN v(PEN)=0.35 FALL=2
meas tran th1 WHEN v(PEN)=0.35 RISE=2
let ton = 4e-9-(th1-tl1)
let qg_fc = (qc-idc*8*ton)/8*1e15
echo "q_glitch_per_cycle_fc_vd_0.25 = $&qg_fc"
let iavg_ua = qc/32e-9*1e6
let d_eff = qc/32e-9/idc
let d_pen = ton/4e-9
echo "iavg_pen_pulsed_ua_vd_0.25 = $&iavg_ua"
echo "d_eff_vd_0.25 = $&d_eff"
echo "d_pen_duty = $&d_pen"
destroy all
* supply current of the pump alone (code 16, enabled, zero input): read from its VDD branch
alterparam pen=1
alterparam vc=0.35
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let ipump_ua = abs(i(Vsup))*1e6
echo "idd_sscp_ua = $&ipump_ua"
.endc
.end
