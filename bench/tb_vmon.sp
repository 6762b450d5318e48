vmon bench: trip points of VCLO and VCHI against the ladder taps, kickback
* VLO/VHI from a copy of the bias block's ladder (12k/16k/12k, no
* decoupling, as ip/bias.sp draws it). VCTRL from a staircase through the loop
* filter's 10k onto its 0.3 pF (C2). REFCK from a 20 ps source through a
* kit INVx2, rising 0.5 ns into each 4 ns cycle; VCTRL steps 1.5 ns
* before the edge, in the REFCK-low half (vmon's zero phase). Low side: VCTRL = VLO + 10..30 mV in 2 mV steps, up
* then down; high side: VCTRL = VHI - 30..10 mV up then down.
* Trip = VCTRL - VLO (VHI - VCTRL) read at the edge of the first cycle
* whose decision changed (resolution 2 mV); target 20 mV inside.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Vck cks 0 pulse({vdd} 0 0.5n 20p 20p 2n 4n)
XDR 0 vdd cks refck INVx2_ASAP7_75t_R
Vvc vcs 0 pwl(0 {0.3*vdd+0.0000}
+ 3.000n {0.3*vdd+0.0000} 3.050n {0.3*vdd+0.0100} 7.000n {0.3*vdd+0.0100} 7.050n {0.3*vdd+0.0120} 11.000n {0.3*vdd+0.0120} 11.050n {0.3*vdd+0.0140}
+ 15.000n {0.3*vdd+0.0140} 15.050n {0.3*vdd+0.0160} 19.000n {0.3*vdd+0.0160} 19.050n {0.3*vdd+0.0180} 23.000n {0.3*vdd+0.0180} 23.050n {0.3*vdd+0.0200}
+ 27.000n {0.3*vdd+0.0200} 27.050n {0.3*vdd+0.0220} 31.000n {0.3*vdd+0.0220} 31.050n {0.3*vdd+0.0240} 35.000n {0.3*vdd+0.0240} 35.050n {0.3*vdd+0.0260}
+ 39.000n {0.3*vdd+0.0260} 39.050n {0.3*vdd+0.0280} 43.000n {0.3*vdd+0.0280} 43.050n {0.3*vdd+0.0300} 47.000n {0.3*vdd+0.0300} 47.050n {0.3*vdd+0.0300}
+ 51.000n {0.3*vdd+0.0300} 51.050n {0.3*vdd+0.0280} 55.000n {0.3*vdd+0.0280} 55.050n {0.3*vdd+0.0260} 59.000n {0.3*vdd+0.0260} 59.050n {0.3*vdd+0.0240}
+ 63.000n {0.3*vdd+0.0240} 63.050n {0.3*vdd+0.0220} 67.000n {0.3*vdd+0.0220} 67.050n {0.3*vdd+0.0200} 71.000n {0.3*vdd+0.0200} 71.050n {0.3*vdd+0.0180}
+ 75.000n {0.3*vdd+0.0180} 75.050n {0.3*vdd+0.0160} 79.000n {0.3*vdd+0.0160} 79.050n {0.3*vdd+0.0140} 83.000n {0.3*vdd+0.0140} 83.050n {0.3*vdd+0.0120}
+ 87.000n {0.3*vdd+0.0120} 87.050n {0.3*vdd+0.0100} 91.000n {0.3*vdd+0.0100} 91.050n {0.7*vdd-0.0400} 95.000n {0.7*vdd-0.0400} 95.050n {0.7*vdd-0.0300}
+ 99.000n {0.7*vdd-0.0300} 99.050n {0.7*vdd-0.0280} 103.000n {0.7*vdd-0.0280} 103.050n {0.7*vdd-0.0260} 107.000n {0.7*vdd-0.0260} 107.050n {0.7*vdd-0.0240}
+ 111.000n {0.7*vdd-0.0240} 111.050n {0.7*vdd-0.0220} 115.000n {0.7*vdd-0.0220} 115.050n {0.7*vdd-0.0200} 119.000n {0.7*vdd-0.0200} 119.050n {0.7*vdd-0.0180}
+ 123.000n {0.7*vdd-0.0180} 123.050n {0.7*vdd-0.0160} 127.000n {0.7*vdd-0.0160} 127.050n {0.7*vdd-0.0140} 131.000n {0.7*vdd-0.0140} 131.050n {0.7*vdd-0.0120}
+ 135.000n {0.7*vdd-0.0120} 135.050n {0.7*vdd-0.0100} 139.000n {0.7*vdd-0.0100} 139.050n {0.7*vdd-0.0100} 143.000n {0.7*vdd-0.0100} 143.050n {0.7*vdd-0.0120}
+ 147.000n {0.7*vdd-0.0120} 147.050n {0.7*vdd-0.0140} 151.000n {0.7*vdd-0.0140} 151.050n {0.7*vdd-0.0160} 155.000n {0.7*vdd-0.0160} 155.050n {0.7*vdd-0.0180}
+ 159.000n {0.7*vdd-0.0180} 159.050n {0.7*vdd-0.0200} 163.000n {0.7*vdd-0.0200} 163.050n {0.7*vdd-0.0220} 167.000n {0.7*vdd-0.0220} 167.050n {0.7*vdd-0.0240}
+ 171.000n {0.7*vdd-0.0240} 171.050n {0.7*vdd-0.0260} 175.000n {0.7*vdd-0.0260} 175.050n {0.7*vdd-0.0280} 179.000n {0.7*vdd-0.0280} 179.050n {0.7*vdd-0.0300})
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
* VCTRL: step across one edge (140.5 ns, VCTRL = VHI - 10 mV held since 135.05 ns); the
* settling of that 2 mV step adds about 0.05 mV
meas tran cb find v(vctrl) at=140.40n
meas tran ca find v(vctrl) at=140.85n
let kick_vlo_mv = 1000*(lmax - lmin)
let kick_vhi_mv = 1000*(hmax - hmin)
let kick_vctrl_mv = 1000*abs(ca - cb)
print kick_vlo_mv kick_vhi_mv kick_vctrl_mv
* VCTRL's mean load at VHI - 10 mV (level held 135.05-143.05 ns): the charge the source
* gives over one cycle less what Cvc took, over the cycle (positive: vmon draws from VCTRL)
meas tran qvc integ i(vvc) from=138.5n to=142.5n
meas tran v1 find v(vctrl) at=138.5n
meas tran v2 find v(vctrl) at=142.5n
let cvc = @cvc[capacitance]
let vctrl_load_na = 1e9*(-qvc - cvc*(v2 - v1))/4n
print vctrl_load_na
.endc
.end
