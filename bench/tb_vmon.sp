vmon bench: trip points of VCLO and VCHI against the ladder taps, kickback
* VLO/VHI from a copy of the bias block's ladder (12k/16k/12k, no
* decoupling, as ip/bias.sp draws it). VCTRL from a staircase through the loop
* filter's 10k onto its 0.3 pF (C2). REFCK from a 20 ps source through a
* kit INVx2, rising 0.5 ns into each 4 ns cycle; VCTRL steps 3.3 ns
* before the edge. Low side: VCTRL = VLO + 10..30 mV in 2 mV steps, up
* then down; high side: VCTRL = VHI - 30..10 mV up then down.
* Trip = VCTRL - VLO (VHI - VCTRL) read at the edge of the first cycle
* whose decision changed (resolution 2 mV); target 20 mV inside.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Vck cks 0 pulse({vdd} 0 0.5n 20p 20p 2n 4n)
XDR 0 vdd cks refck INVx2_ASAP7_75t_R
Vvc vcs 0 pwl(0 {0.3*vdd+0.0000}
+ 0.700n {0.3*vdd+0.0000} 0.750n {0.3*vdd+0.0100} 4.700n {0.3*vdd+0.0100} 4.750n {0.3*vdd+0.0120} 8.700n {0.3*vdd+0.0120} 8.750n {0.3*vdd+0.0140}
+ 12.700n {0.3*vdd+0.0140} 12.750n {0.3*vdd+0.0160} 16.700n {0.3*vdd+0.0160} 16.750n {0.3*vdd+0.0180} 20.700n {0.3*vdd+0.0180} 20.750n {0.3*vdd+0.0200}
+ 24.700n {0.3*vdd+0.0200} 24.750n {0.3*vdd+0.0220} 28.700n {0.3*vdd+0.0220} 28.750n {0.3*vdd+0.0240} 32.700n {0.3*vdd+0.0240} 32.750n {0.3*vdd+0.0260}
+ 36.700n {0.3*vdd+0.0260} 36.750n {0.3*vdd+0.0280} 40.700n {0.3*vdd+0.0280} 40.750n {0.3*vdd+0.0300} 44.700n {0.3*vdd+0.0300} 44.750n {0.3*vdd+0.0300}
+ 48.700n {0.3*vdd+0.0300} 48.750n {0.3*vdd+0.0280} 52.700n {0.3*vdd+0.0280} 52.750n {0.3*vdd+0.0260} 56.700n {0.3*vdd+0.0260} 56.750n {0.3*vdd+0.0240}
+ 60.700n {0.3*vdd+0.0240} 60.750n {0.3*vdd+0.0220} 64.700n {0.3*vdd+0.0220} 64.750n {0.3*vdd+0.0200} 68.700n {0.3*vdd+0.0200} 68.750n {0.3*vdd+0.0180}
+ 72.700n {0.3*vdd+0.0180} 72.750n {0.3*vdd+0.0160} 76.700n {0.3*vdd+0.0160} 76.750n {0.3*vdd+0.0140} 80.700n {0.3*vdd+0.0140} 80.750n {0.3*vdd+0.0120}
+ 84.700n {0.3*vdd+0.0120} 84.750n {0.3*vdd+0.0100} 88.700n {0.3*vdd+0.0100} 88.750n {0.7*vdd-0.0400} 92.700n {0.7*vdd-0.0400} 92.750n {0.7*vdd-0.0300}
+ 96.700n {0.7*vdd-0.0300} 96.750n {0.7*vdd-0.0280} 100.700n {0.7*vdd-0.0280} 100.750n {0.7*vdd-0.0260} 104.700n {0.7*vdd-0.0260} 104.750n {0.7*vdd-0.0240}
+ 108.700n {0.7*vdd-0.0240} 108.750n {0.7*vdd-0.0220} 112.700n {0.7*vdd-0.0220} 112.750n {0.7*vdd-0.0200} 116.700n {0.7*vdd-0.0200} 116.750n {0.7*vdd-0.0180}
+ 120.700n {0.7*vdd-0.0180} 120.750n {0.7*vdd-0.0160} 124.700n {0.7*vdd-0.0160} 124.750n {0.7*vdd-0.0140} 128.700n {0.7*vdd-0.0140} 128.750n {0.7*vdd-0.0120}
+ 132.700n {0.7*vdd-0.0120} 132.750n {0.7*vdd-0.0100} 136.700n {0.7*vdd-0.0100} 136.750n {0.7*vdd-0.0100} 140.700n {0.7*vdd-0.0100} 140.750n {0.7*vdd-0.0120}
+ 144.700n {0.7*vdd-0.0120} 144.750n {0.7*vdd-0.0140} 148.700n {0.7*vdd-0.0140} 148.750n {0.7*vdd-0.0160} 152.700n {0.7*vdd-0.0160} 152.750n {0.7*vdd-0.0180}
+ 156.700n {0.7*vdd-0.0180} 156.750n {0.7*vdd-0.0200} 160.700n {0.7*vdd-0.0200} 160.750n {0.7*vdd-0.0220} 164.700n {0.7*vdd-0.0220} 164.750n {0.7*vdd-0.0240}
+ 168.700n {0.7*vdd-0.0240} 168.750n {0.7*vdd-0.0260} 172.700n {0.7*vdd-0.0260} 172.750n {0.7*vdd-0.0280} 176.700n {0.7*vdd-0.0280} 176.750n {0.7*vdd-0.0300})
Rvc vcs vctrl {10k*rscale}
Cvc vctrl 0 {0.3p*cscale}
Rl1 vdd vhi {12k*rscale}
Rl2 vhi vlo {16k*rscale}
Rl3 vlo 0 {12k*rscale}
XM vctrl vlo vhi refck vclo vchi vdd 0 vmon
XL1 0 vdd vclo vclob INVx1_ASAP7_75t_R
XL2 0 vdd vchi vchib INVx1_ASAP7_75t_R
C_w_cks cks 0 {0.15f*wscale}
C_w_vcs vcs 0 {0.15f*wscale}
C_w_vclob vclob 0 {0.15f*wscale}
C_w_vchib vchib 0 {0.15f*wscale}
.options method=trap rshunt=1e10
.control
let vv = @vdd[dc]
tran 2p 185.0n
meas tran t_vclo_up when v(vclo)=0.35 fall=1 from=4.0n to=49.0n
let te = floor(t_vclo_up/4n)*4n + 0.45n
meas tran a_vclo_up find v(vctrl) at=te
meas tran b_vclo_up find v(vlo) at=te
let vclo_up_trip_mv = 1000*(a_vclo_up - b_vclo_up)
print vclo_up_trip_mv
meas tran t_vclo_dn when v(vclo)=0.35 rise=1 from=48.0n to=93.0n
let te = floor(t_vclo_dn/4n)*4n + 0.45n
meas tran a_vclo_dn find v(vctrl) at=te
meas tran b_vclo_dn find v(vlo) at=te
let vclo_dn_trip_mv = 1000*(a_vclo_dn - b_vclo_dn)
print vclo_dn_trip_mv
meas tran t_vchi_up when v(vchi)=0.35 rise=1 from=92.0n to=141.0n
let te = floor(t_vchi_up/4n)*4n + 0.45n
meas tran a_vchi_up find v(vctrl) at=te
meas tran b_vchi_up find v(vhi) at=te
let vchi_up_trip_mv = 1000*(b_vchi_up - a_vchi_up)
print vchi_up_trip_mv
meas tran t_vchi_dn when v(vchi)=0.35 fall=1 from=140.0n to=185.0n
let te = floor(t_vchi_dn/4n)*4n + 0.45n
meas tran a_vchi_dn find v(vctrl) at=te
meas tran b_vchi_dn find v(vhi) at=te
let vchi_dn_trip_mv = 1000*(b_vchi_dn - a_vchi_dn)
print vchi_dn_trip_mv
* kick on VLO/VHI: peak-to-peak over one cycle
meas tran lmax max v(vlo) from=40n to=44n
meas tran lmin min v(vlo) from=40n to=44n
meas tran hmax max v(vhi) from=40n to=44n
meas tran hmin min v(vhi) from=40n to=44n
* VCTRL: step across one edge (8.5 ns); the settling of the 4.7 ns step adds < 0.1 mV
meas tran cb find v(vctrl) at=8.40n
meas tran ca find v(vctrl) at=8.85n
let kick_vlo_mv = 1000*(lmax - lmin)
let kick_vhi_mv = 1000*(hmax - hmin)
let kick_vctrl_mv = 1000*abs(ca - cb)
print kick_vlo_mv kick_vhi_mv kick_vctrl_mv
.endc
.end
