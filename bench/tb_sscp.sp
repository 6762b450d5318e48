tb_sscp: the pulsed pump on held inputs, PEN from kit inverters, VCTRL held
.include header.spice
.include cells.spice
* VBN from the real bias block. VSP/VSN: held levels about vcm through 5k (the sampler
* switch's order of on-resistance). VCTRL held at vc by Vout, which reads the pump's current
* (positive into VCTRL). Logic inputs through 1k from logic levels.
* PEN: an ideal 250 MHz pulse through kit INVx1 and INVx2 (refbuf's PEN driver), loaded by
* 1 fF for sscmp's PEN input (a kit inverter there stopped ngspice at PEN's edges); pulsed=1 gives PEN high 0.25 ns a 4 ns cycle, rising
* about 2 ns into each cycle; pulsed=0 holds PEN at pen for DC analyses.
* The kit inverters come with cells.spice where a listed block uses them; bench/pump.py adds
* them from the kit (kitcells.spice) for the pump bench, whose blocks use none.
* bench/pump.py adds PWL steps to Vd, Vb*, Vn* and Vpc/Vps for its cycle schedules.
.param b4=1 b3=0 b2=0 b1=0 b0=0 pen=1 ssen=1 vc=0.35 vcm=0.16 pcal=0 psgn=0 pulsed=0
.param n7=1 n6=0 n5=0 n4=0 n3=0 n2=0 n1=0 n0=0
VDD VDD 0 {vdd}
Xb VLO VMID VHI VSW VBN VDD 0 bias
Vsup VDD VDDP 0
Xp VSP VSN PEN SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 ONULL7 ONULL6 ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 VCTRL VBN VDDP 0 sscp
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
R4 p4s PCODE4 1k
R3 p3s PCODE3 1k
R2 p2s PCODE2 1k
R1 p1s PCODE1 1k
R0 p0s PCODE0 1k
Vn7 n7s 0 {n7*vdd}
Vn6 n6s 0 {n6*vdd}
Vn5 n5s 0 {n5*vdd}
Vn4 n4s 0 {n4*vdd}
Vn3 n3s 0 {n3*vdd}
Vn2 n2s 0 {n2*vdd}
Vn1 n1s 0 {n1*vdd}
Vn0 n0s 0 {n0*vdd}
Rn7 n7s ONULL7 1k
Rn6 n6s ONULL6 1k
Rn5 n5s ONULL5 1k
Rn4 n4s ONULL4 1k
Rn3 n3s ONULL3 1k
Rn2 n2s ONULL2 1k
Rn1 n1s ONULL1 1k
Rn0 n0s ONULL0 1k
Vpc pcs 0 {pcal*vdd}
Vps pss 0 {psgn*vdd}
Rpc pcs PCAL 1k
Rps pss PSGN 1k
Vssen ssens 0 {ssen*vdd}
Rss ssens SSEN 1k
* PEN: 50 % points 250 ps apart before the inverters' own skew
Vpen pens 0 PULSE({pen*(1-pulsed)*vdd} {pen*vdd} 1.875n 20p 20p 230p 4n)
Xpa 0 VDD pens penb INVx1_ASAP7_75t_R
Xpb 0 VDD penb PEN INVx2_ASAP7_75t_R
Cpl PEN 0 1f
C_w_penb penb 0 0.3f
C_w_pen PEN 0 1.6f
.options rshunt=1e10
.control
* DC checks with PEN held (pulsed=0): off leakage with PEN low and with SSEN low, code 31,
* at VCTRL 0.15 and 0.55 and +-0.3 V; the pump's supply current enabled at zero input; the
* calibration input and the null's range at code 16
alterparam b3=1
alterparam b2=1
alterparam b1=1
alterparam b0=1
alterparam pen=0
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
alterparam pen=1
alterparam ssen=0
foreach vcx 0.15 0.55
  alterparam vc=$vcx
  reset
  dc Vd -0.3 0.3 0.3
  let ilk = i(Vout)*1e9
  meas dc lkp FIND ilk AT=0.3
  meas dc lkm FIND ilk AT=-0.3
  echo "ileak_ssen_low_p300mV_nA_vctrl_$vcx = $&lkp"
  echo "ileak_ssen_low_m300mV_nA_vctrl_$vcx = $&lkm"
  destroy all
end
alterparam ssen=1
alterparam vc=0.35
alterparam b3=0
alterparam b2=0
alterparam b1=0
alterparam b0=0
reset
op
let ipump_ua = abs(i(Vsup))*1e6
echo "idd_sscp_ua = $&ipump_ua"
destroy all
* code 16, PEN held high: DC gm; the calibration input as an input voltage (I / gm)
dc Vd -0.05 0.05 0.05
meas dc ip FIND i(Vout) AT=0.05
meas dc im FIND i(Vout) AT=-0.05
meas dc i0 FIND i(Vout) AT=0
let gmdc = (ip-im)/0.1
echo "gm16_dc_ua_per_v = $&gmdc"
set gmdcv = "$&gmdc"
set i0v = "$&i0"
destroy all
alterparam pcal=1
alterparam psgn=1
reset
op
let vcal = (i(Vout)-$i0v)/$gmdcv
echo "pcal_p_input_v = $&vcal"
destroy all
alterparam psgn=0
reset
op
let vcal = (i(Vout)-$i0v)/$gmdcv
echo "pcal_m_input_v = $&vcal"
destroy all
alterparam pcal=0
* the null's range: the current over the input at ONULL 0 and 255, written for
* bench/pump.py, which finds its zero (a block that misses it still gives every other figure)
set wr_singlescale
set wr_vecnames
alterparam n7=0
reset
dc Vd -0.4 0.4 0.005
wrdata onull_code0.txt i(Vout)
destroy all
alterparam n7=1
alterparam n6=1
alterparam n5=1
alterparam n4=1
alterparam n3=1
alterparam n2=1
alterparam n1=1
alterparam n0=1
reset
dc Vd -0.4 0.4 0.005
wrdata onull_code255.txt i(Vout)
destroy all
echo RINGCLOCK DONE
.endc
.end
