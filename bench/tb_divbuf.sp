tb_divbuf: divbuf from a ring tap stand-in at 2.0, 4.0 and 6.5 GHz, loaded by div
* The tap stand-in: a differential sine, each side between VLOW and VSW, through
* 2 kohm a side (the ring tap's output impedance). CK drives the real div (N = 16,
* CNTEN high, so every clock gate it has is switching). divbuf has its own supply:
* its power is printed alone. Figures: CK period over the source period (1 when
* every cycle passes), CK's low and high levels, CK duty, delay from the input's
* differential zero crossing to CK's rise, power. The last case is the smallest tap
* swing the ring's bias allows (0.05 V to 0.30 V) at 6.5 GHz.
.include header.spice
.include cells.spice
.param fck=4e9 vlow=0.0 vsw=0.35
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
Vp sp 0 sin({(vlow+vsw)/2} {(vsw-vlow)/2} {fck} 0 0 -90)
Vn sn 0 sin({(vlow+vsw)/2} {(vsw-vlow)/2} {fck} 0 0 90)
Rp sp inp 2k
Rn sn inn 2k
Xb inp inn ck vdd 0 divbuf
Xd ck vddd 0 0 vddd divck cntck cntq1 cntq0 vddd 0 div
Xl1 0 vddd divck vddd vddd vddd ql1 DFFASRHQNx1_ASAP7_75t_R
Xl2 0 vddd cntck 0 ql2 DFFHQNx1_ASAP7_75t_R
Xl3 0 vddd 0 cntq1 ql3 DFFHQNx1_ASAP7_75t_R
Xl4 0 vddd 0 cntq0 ql4 DFFHQNx1_ASAP7_75t_R
* div's start state (its DC point is nearly singular otherwise: see tb_div.sp)
.ic v(xd.u1)=0 v(xd.u2b)=0.7 v(xd.u3)=0 v(xd.dq)=0 v(xd.nb0)=0.7 v(xd.nb1)=0.7
.ic v(xd.c1q)=0 v(xd.qn2)=0.7 v(xd.qn3)=0.7
.options method=trap rshunt=1e9
.control
set noaskquit
* ---- 2.0 GHz
alterparam fck=2e9
reset
tran 4p 6n
meas tran c1 when v(ck)=0.35 rise=3
meas tran c2 when v(ck)=0.35 rise=11
meas tran f1 when v(ck)=0.35 fall=1 td=c1
meas tran x1 when v(inp)=v(inn) rise=3
meas tran ckmin min v(ck) from=c1 to=c2
meas tran ckmax max v(ck) from=c1 to=c2
meas tran ia avg i(VDD) from=c1 to=c2
meas tran vs avg v(vdd) from=c1 to=c2
let ck_ratio_2g0 = (c2-c1)/8*2e9
let ck_duty_2g0_pct = 100*(f1-c1)/((c2-c1)/8)
let ck_low_2g0_mv = ckmin*1e3
let ck_high_2g0_mv = ckmax*1e3
let p_divbuf_2g0_uw = -ia*vs*1e6
print ck_ratio_2g0
print ck_duty_2g0_pct
print ck_low_2g0_mv
print ck_high_2g0_mv
print p_divbuf_2g0_uw
* ---- 4.0 GHz
alterparam fck=4e9
reset
tran 2p 4n
meas tran c1 when v(ck)=0.35 rise=4
meas tran c2 when v(ck)=0.35 rise=12
meas tran f1 when v(ck)=0.35 fall=1 td=c1
meas tran x1 when v(inp)=v(inn) rise=1 td=c1
meas tran c3 when v(ck)=0.35 rise=1 td=x1
meas tran ckmin min v(ck) from=c1 to=c2
meas tran ckmax max v(ck) from=c1 to=c2
meas tran ia avg i(VDD) from=c1 to=c2
meas tran vs avg v(vdd) from=c1 to=c2
let ck_ratio_4g0 = (c2-c1)/8*4e9
let ck_duty_4g0_pct = 100*(f1-c1)/((c2-c1)/8)
let ck_low_4g0_mv = ckmin*1e3
let ck_high_4g0_mv = ckmax*1e3
let ck_delay_4g0_ps = (c3-x1)*1e12
let p_divbuf_4g0_uw = -ia*vs*1e6
print ck_ratio_4g0
print ck_duty_4g0_pct
print ck_low_4g0_mv
print ck_high_4g0_mv
print ck_delay_4g0_ps
print p_divbuf_4g0_uw
* ---- 6.5 GHz
alterparam fck=6.5e9
reset
tran 1.5p 3n
meas tran c1 when v(ck)=0.35 rise=6
meas tran c2 when v(ck)=0.35 rise=16
meas tran f1 when v(ck)=0.35 fall=1 td=c1
meas tran x1 when v(inp)=v(inn) rise=1 td=c1
meas tran c3 when v(ck)=0.35 rise=1 td=x1
meas tran ckmin min v(ck) from=c1 to=c2
meas tran ckmax max v(ck) from=c1 to=c2
let ck_ratio_6g5 = (c2-c1)/10*6.5e9
let ck_duty_6g5_pct = 100*(f1-c1)/((c2-c1)/10)
let ck_low_6g5_mv = ckmin*1e3
let ck_high_6g5_mv = ckmax*1e3
let ck_delay_6g5_ps = (c3-x1)*1e12
print ck_ratio_6g5
print ck_duty_6g5_pct
print ck_low_6g5_mv
print ck_high_6g5_mv
print ck_delay_6g5_ps
* ---- 6.5 GHz, smallest tap swing (0.05 to 0.30 V)
alterparam vlow=0.05
alterparam vsw=0.30
reset
tran 1.5p 3n
meas tran c1 when v(ck)=0.35 rise=6
meas tran c2 when v(ck)=0.35 rise=16
meas tran f1 when v(ck)=0.35 fall=1 td=c1
meas tran ckmin min v(ck) from=c1 to=c2
meas tran ckmax max v(ck) from=c1 to=c2
let ck_ratio_6g5_small = (c2-c1)/10*6.5e9
let ck_duty_6g5_small_pct = 100*(f1-c1)/((c2-c1)/10)
let ck_low_6g5_small_mv = ckmin*1e3
let ck_high_6g5_small_mv = ckmax*1e3
print ck_ratio_6g5_small
print ck_duty_6g5_small_pct
print ck_low_6g5_small_mv
print ck_high_6g5_small_mv
.endc
.end
