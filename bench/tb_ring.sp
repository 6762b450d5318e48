tb_ring: ring tuning table, all 32 BAND codes x five VCTRL points
* Prints first `vdd_mv = <mV>`, then one line a point, `f_bCC_vMMMM = <Hz>`: CC the
* BAND code 00..31 (BAND4 the MSB), MMMM the VCTRL in mV (4 digits), taken at 30, 40,
* 50, 60 and 70 % of this corner's VDD (VLO, -, VMID, -, VHI), in that order.
* f is 2 / (time of 2 periods of P0-N0) after 1.2 ns from the DC point with a kick on
* tap 0; f = 0 means no two periods in the 2.3 ns window (not guaranteed below 1.3 GHz; or no
* oscillation). Every tap carries a stand-in PMOS pair (4 fins a side) plus 0.5 fF.
* cells.spice holds the leaves ring_cell and ring_bias; the parent comes from ip/.
.include header.spice
.include cells.spice
.include ip/ring.sp
.param b4=1 b3=0 b2=0 b1=0 b0=0 vc=0.35
VDD VDD 0 {vdd}
* VCTRL: the filter node, through 10 kohm
VC vcs 0 {vc}
RC vcs VCTRL 10k
C_w_VCTRL_tb VCTRL 0 0.5f
* VSW: high-impedance ladder tap at VDD/2 (two 100 kohm)
RSW1 VDD VSW 100k
RSW2 VSW 0 100k
* BAND: static logic levels through 2 kohm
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
* stand-in tap loads: PMOS pair, 4 fins a side, resistor tail and loads, 0.5 fF wire
.subckt tapload INP INN VDD
Nla dla INP sl VDD pmos_lvt nfin=4
Nlb dlb INN sl VDD pmos_lvt nfin=4
Rt VDD sl 3k
Rla dla 0 2k
Rlb dlb 0 2k
Cwa INP 0 0.5f
Cwb INN 0 0.5f
.ends tapload
XL0 P0 N0 VDD tapload
XL1 P1 N1 VDD tapload
XL2 P2 N2 VDD tapload
XL3 P3 N3 VDD tapload
.ic v(P0)=0.3 v(N0)=0.02
.options method=trap
.control
* VDD of this corner, kept as a shell variable across plots
op
let vddv = v(VDD)
set vddv = $&vddv
let vmv = vddv*1000
echo vdd_mv = $&vmv
destroy all
* BAND codes; VCTRL points as percent of VDD (VLO 30, VMID 50, VHI 70)
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let k4 = floor($c/16)
  let k3 = floor(($c - 16*k4)/8)
  let k2 = floor(($c - 16*k4 - 8*k3)/4)
  let k1 = floor(($c - 16*k4 - 8*k3 - 4*k2)/2)
  let k0 = $c - 16*k4 - 8*k3 - 4*k2 - 2*k1
  set s4 = $&k4
  set s3 = $&k3
  set s2 = $&k2
  set s1 = $&k1
  set s0 = $&k0
  foreach pct 30 40 50 60 70
    let v = $pct*$vddv/100
    let m = floor(v*1000 + 0.5)
    set vs = $&v
    set ms = $&m
    alterparam b4 = $s4
    alterparam b3 = $s3
    alterparam b2 = $s2
    alterparam b1 = $s1
    alterparam b0 = $s0
    alterparam vc = $vs
    reset
    tran 2p 3.5n
    let f = 0
    meas tran t1 when v(p0)=v(n0) rise=1 td=1.2n
    meas tran t2 when v(p0)=v(n0) rise=3 td=1.2n
    let f = 2/(t2-t1)
    if $c < 10
      echo f_b0{$c}_v0{$ms} = $&f
    else
      echo f_b{$c}_v0{$ms} = $&f
    end
    destroy all
  end
end
.endc
.end
