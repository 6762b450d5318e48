fllcp bench: pump current, up/down mismatch over compliance, off leakage, zeta
* VBN: a resistor-fed nmos_lvt nfin=2 diode (the bias block's reference,
* 2 uA at tt: 200k from VDD). UP/DN/FLLEN are driven through 200 ohm.
* Part 1 (XA, VCTRL forced): DC current against VCTRL 0.15-0.55 V with UP
* alone and DN alone, mismatch (over 0.15-0.55 V and over the window VLO..VHI,
* 0.3-0.7 VDD), and leakage with FLLEN low.
* Part 2 (XB, into the loop filter R 10k + C1 15p, C2 0.3p): ten 1 ns UP
* pulses (5-42 ns) then ten 1 ns DN pulses (65-102 ns) at 250 MHz with 20 ps
* edges; VCTRL read 18 ns after each train (6 R*C2) gives the charge moved,
* switching charge included, as the pump current the loop sees.
* zeta = (R/2) sqrt(Icp C1 Kvco / (2 pi N)), Kvco = 2.3 GHz/V x 2 pi,
* from the smaller of the measured up and down currents at VCTRL 0.35 V,
* with this corner's R and C1. rshunt is 10 Gohm a node (for the cold operating
* points); the leakage is the pump pin's current, the forced node's own shunt taken
* out (up to 55 pA). The shunts on the pump's inner nodes still add to it: 0.46 nA at
* ss_hot here, 0.35 nA with 1 Tohm a node, where the cold operating points fail.
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Rbn vdd vbn {200k*rscale}
Nbn vbn vbn 0 0 nmos_lvt nfin=2
* part 1
Vua ua 0 0
Vda da 0 0
Vea ea 0 {vdd}
Rua ua upa 200
Rda da dna 200
Rea ea ena 200
Vctl vca 0 0.35
XA upa dna ena vca vbn vdd 0 fllcp
* part 2
Vub ub 0 pwl(0 0
+ 5n 0 5.02n {vdd} 6n {vdd} 6.02n 0 9n 0 9.02n {vdd} 10n {vdd} 10.02n 0
+ 13n 0 13.02n {vdd} 14n {vdd} 14.02n 0 17n 0 17.02n {vdd} 18n {vdd} 18.02n 0
+ 21n 0 21.02n {vdd} 22n {vdd} 22.02n 0 25n 0 25.02n {vdd} 26n {vdd} 26.02n 0
+ 29n 0 29.02n {vdd} 30n {vdd} 30.02n 0 33n 0 33.02n {vdd} 34n {vdd} 34.02n 0
+ 37n 0 37.02n {vdd} 38n {vdd} 38.02n 0 41n 0 41.02n {vdd} 42n {vdd} 42.02n 0)
Vdb db 0 pwl(0 0
+ 65n 0 65.02n {vdd} 66n {vdd} 66.02n 0 69n 0 69.02n {vdd} 70n {vdd} 70.02n 0
+ 73n 0 73.02n {vdd} 74n {vdd} 74.02n 0 77n 0 77.02n {vdd} 78n {vdd} 78.02n 0
+ 81n 0 81.02n {vdd} 82n {vdd} 82.02n 0 85n 0 85.02n {vdd} 86n {vdd} 86.02n 0
+ 89n 0 89.02n {vdd} 90n {vdd} 90.02n 0 93n 0 93.02n {vdd} 94n {vdd} 94.02n 0
+ 97n 0 97.02n {vdd} 98n {vdd} 98.02n 0 101n 0 101.02n {vdd} 102n {vdd} 102.02n 0)
Rub ub upb 200
Rdb db dnb 200
XB upb dnb ena vctrl vbn vdd 0 fllcp
Rf vctrl vf {10k*rscale}
Cf1 vf 0 {15p*cscale}
Cf2 vctrl 0 {0.3p*cscale}
.ic v(vf)=0.35 v(vctrl)=0.35
C_w_vbn vbn 0 {0.15f*wscale}
C_w_vf vf 0 {0.15f*wscale}
C_w_upb upb 0 {0.15f*wscale}
C_w_dnb dnb 0 {0.15f*wscale}
.options method=trap rshunt=1e10
.control
let vv = @vdd[dc]
op
let ibn_ua = (vv - v(vbn))/@rbn[resistance]*1e6
print ibn_ua
* up alone: VCTRL 0.15..0.55 in 10 mV steps, index 20 is 0.35 V
alter vua dc = $&vv
alter vda dc = 0
dc vctl 0.15 0.55 0.01
let iu = i(vctl)
let t = 1e6*iu[20]
set icu = "$&t"
let t = 1e6*vecmin(iu)
set icumin = "$&t"
let t = 1e6*vecmax(iu)
set icumax = "$&t"
set pu = "$curplot"
* down alone
alter vua dc = 0
alter vda dc = $&vv
dc vctl 0.15 0.55 0.01
let id = -i(vctl)
let iu = {$pu}.iu
let icp_up_ua = $icu
let icp_dn_ua = 1e6*id[20]
let icp_up_min_ua = $icumin
let icp_up_max_ua = $icumax
let icp_dn_min_ua = 1e6*vecmin(id)
let icp_dn_max_ua = 1e6*vecmax(id)
let mis = 100*abs(iu - id)/(0.5*(iu + id))
let mismatch_max_pct = vecmax(mis)
let i1 = floor((0.3*vv - 0.15)/0.01 + 0.5)
let i2 = floor((0.7*vv - 0.15)/0.01 + 0.5)
let mwin = mis[i1,i2]
let mismatch_win_max_pct = vecmax(mwin)
print mismatch_win_max_pct
let mismatch_035_pct = 100*(iu[20] - id[20])/(0.5*(iu[20] + id[20]))
let mismatch_015_pct = 100*(iu[0] - id[0])/(0.5*(iu[0] + id[0]))
let mismatch_055_pct = 100*(iu[40] - id[40])/(0.5*(iu[40] + id[40]))
print icp_up_ua icp_dn_ua icp_up_min_ua icp_up_max_ua icp_dn_min_ua icp_dn_max_ua
print mismatch_015_pct mismatch_035_pct mismatch_055_pct mismatch_max_pct
let icp = min(icp_up_ua, icp_dn_ua)*1e-6
let r = @rf[resistance]
let c1 = @cf1[capacitance]
let zeta_n12 = (r/2)*sqrt(icp*c1*2.3e9/12)
let zeta_n16 = (r/2)*sqrt(icp*c1*2.3e9/16)
let zeta_n16_kvco17 = (r/2)*sqrt(icp*c1*1.7e9/16)
print zeta_n12 zeta_n16 zeta_n16_kvco17
set ctot = "$&c1"
let t = @cf2[capacitance]
set c2 = "$&t"
* both on: net current at 0.35 V
alter vua dc = $&vv
dc vctl 0.35 0.35 0.01
let inet_both_na = 1e9*i(vctl)
print inet_both_na
* off leakage (FLLEN low), UP and DN both high, then both low
alter vea dc = 0
dc vctl 0.15 0.55 0.01
let l1 = vecmax(abs(-i(vctl) - v(vca)/1e10))
set l1 = "$&l1"
alter vua dc = 0
alter vda dc = 0
dc vctl 0.15 0.55 0.01
let l2 = vecmax(abs(-i(vctl) - v(vca)/1e10))
let leak_off_na = 1e9*max($l1, l2)
print leak_off_na
* part 2: into the filter
alter vea dc = $&vv
tran 5p 121n
meas tran v0 find v(vctrl) at=4.5n
meas tran v1 find v(vctrl) at=60n
meas tran v2 find v(vctrl) at=120n
let icp_up_tran_ua = 1e6*($ctot + $c2)*(v1 - v0)/10n
let icp_dn_tran_ua = 1e6*($ctot + $c2)*(v1 - v2)/10n
print icp_up_tran_ua icp_dn_tran_ua
.endc
.end
