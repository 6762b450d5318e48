sscmp bench: window threshold (both signs, three common modes), hold, kick
* VSP/VSN come from staircase sources through an NMOS sampling switch
* (nmos_lvt nfin=4, SMP 60 ps) onto 10 fF hold capacitors: the sspd's hold
* node, so the comparator's kick on a held node shows.
* A lead-in cycle at vd = 0 first. PEN (through a kit INVx2) is low
* 90-310 ps into each 4 ns cycle and
* rises 150 ps after SMP falls. Cycle k holds one differential vd:
* common mode 0.20 V: 160-200 mV in 5 mV steps, then one cycle at 0 (SSERR
* must clear), then the same negative; common mode 0.15 V: 130-190 mV (5 mV);
* 0.25 V: 170-250 mV (10 mV steps). vth = vd of the first cycle whose
* evaluation raises SSERR (the threshold lies within one step below it).
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Vps vps 0 pwl(0 0.2000
+ 2.000n 0.2000 2.020n 0.2800 6.000n 0.2800 6.020n 0.2825 10.000n 0.2825 10.020n 0.2850 14.000n 0.2850 14.020n 0.2875
+ 18.000n 0.2875 18.020n 0.2900 22.000n 0.2900 22.020n 0.2925 26.000n 0.2925 26.020n 0.2950 30.000n 0.2950 30.020n 0.2975
+ 34.000n 0.2975 34.020n 0.3000 38.000n 0.3000 38.020n 0.2000 42.000n 0.2000 42.020n 0.1200 46.000n 0.1200 46.020n 0.1175
+ 50.000n 0.1175 50.020n 0.1150 54.000n 0.1150 54.020n 0.1125 58.000n 0.1125 58.020n 0.1100 62.000n 0.1100 62.020n 0.1075
+ 66.000n 0.1075 66.020n 0.1050 70.000n 0.1050 70.020n 0.1025 74.000n 0.1025 74.020n 0.1000 78.000n 0.1000 78.020n 0.2000
+ 82.000n 0.2000 82.020n 0.2150 86.000n 0.2150 86.020n 0.2175 90.000n 0.2175 90.020n 0.2200 94.000n 0.2200 94.020n 0.2225
+ 98.000n 0.2225 98.020n 0.2250 102.000n 0.2250 102.020n 0.2275 106.000n 0.2275 106.020n 0.2300 110.000n 0.2300 110.020n 0.2325
+ 114.000n 0.2325 114.020n 0.2350 118.000n 0.2350 118.020n 0.2375 122.000n 0.2375 122.020n 0.2400 126.000n 0.2400 126.020n 0.2425
+ 130.000n 0.2425 130.020n 0.2450 134.000n 0.2450 134.020n 0.1500 138.000n 0.1500 138.020n 0.3350 142.000n 0.3350 142.020n 0.3400
+ 146.000n 0.3400 146.020n 0.3450 150.000n 0.3450 150.020n 0.3500 154.000n 0.3500 154.020n 0.3550 158.000n 0.3550 158.020n 0.3600
+ 162.000n 0.3600 162.020n 0.3650 166.000n 0.3650 166.020n 0.3700 170.000n 0.3700 170.020n 0.3750 174.000n 0.3750 174.020n 0.2500)
Vns vns 0 pwl(0 0.2000
+ 2.000n 0.2000 2.020n 0.1200 6.000n 0.1200 6.020n 0.1175 10.000n 0.1175 10.020n 0.1150 14.000n 0.1150 14.020n 0.1125
+ 18.000n 0.1125 18.020n 0.1100 22.000n 0.1100 22.020n 0.1075 26.000n 0.1075 26.020n 0.1050 30.000n 0.1050 30.020n 0.1025
+ 34.000n 0.1025 34.020n 0.1000 38.000n 0.1000 38.020n 0.2000 42.000n 0.2000 42.020n 0.2800 46.000n 0.2800 46.020n 0.2825
+ 50.000n 0.2825 50.020n 0.2850 54.000n 0.2850 54.020n 0.2875 58.000n 0.2875 58.020n 0.2900 62.000n 0.2900 62.020n 0.2925
+ 66.000n 0.2925 66.020n 0.2950 70.000n 0.2950 70.020n 0.2975 74.000n 0.2975 74.020n 0.3000 78.000n 0.3000 78.020n 0.2000
+ 82.000n 0.2000 82.020n 0.0850 86.000n 0.0850 86.020n 0.0825 90.000n 0.0825 90.020n 0.0800 94.000n 0.0800 94.020n 0.0775
+ 98.000n 0.0775 98.020n 0.0750 102.000n 0.0750 102.020n 0.0725 106.000n 0.0725 106.020n 0.0700 110.000n 0.0700 110.020n 0.0675
+ 114.000n 0.0675 114.020n 0.0650 118.000n 0.0650 118.020n 0.0625 122.000n 0.0625 122.020n 0.0600 126.000n 0.0600 126.020n 0.0575
+ 130.000n 0.0575 130.020n 0.0550 134.000n 0.0550 134.020n 0.1500 138.000n 0.1500 138.020n 0.1650 142.000n 0.1650 142.020n 0.1600
+ 146.000n 0.1600 146.020n 0.1550 150.000n 0.1550 150.020n 0.1500 154.000n 0.1500 154.020n 0.1450 158.000n 0.1450 158.020n 0.1400
+ 162.000n 0.1400 162.020n 0.1350 166.000n 0.1350 166.020n 0.1300 170.000n 0.1300 170.020n 0.1250 174.000n 0.1250 174.020n 0.2500)
Vdr vdref 0 pwl(0 0.0000
+ 2.000n 0.0000 2.020n 0.1600 6.000n 0.1600 6.020n 0.1650 10.000n 0.1650 10.020n 0.1700 14.000n 0.1700 14.020n 0.1750
+ 18.000n 0.1750 18.020n 0.1800 22.000n 0.1800 22.020n 0.1850 26.000n 0.1850 26.020n 0.1900 30.000n 0.1900 30.020n 0.1950
+ 34.000n 0.1950 34.020n 0.2000 38.000n 0.2000 38.020n 0.0000 42.000n 0.0000 42.020n -0.1600 46.000n -0.1600 46.020n -0.1650
+ 50.000n -0.1650 50.020n -0.1700 54.000n -0.1700 54.020n -0.1750 58.000n -0.1750 58.020n -0.1800 62.000n -0.1800 62.020n -0.1850
+ 66.000n -0.1850 66.020n -0.1900 70.000n -0.1900 70.020n -0.1950 74.000n -0.1950 74.020n -0.2000 78.000n -0.2000 78.020n 0.0000
+ 82.000n 0.0000 82.020n 0.1300 86.000n 0.1300 86.020n 0.1350 90.000n 0.1350 90.020n 0.1400 94.000n 0.1400 94.020n 0.1450
+ 98.000n 0.1450 98.020n 0.1500 102.000n 0.1500 102.020n 0.1550 106.000n 0.1550 106.020n 0.1600 110.000n 0.1600 110.020n 0.1650
+ 114.000n 0.1650 114.020n 0.1700 118.000n 0.1700 118.020n 0.1750 122.000n 0.1750 122.020n 0.1800 126.000n 0.1800 126.020n 0.1850
+ 130.000n 0.1850 130.020n 0.1900 134.000n 0.1900 134.020n 0.0000 138.000n 0.0000 138.020n 0.1700 142.000n 0.1700 142.020n 0.1800
+ 146.000n 0.1800 146.020n 0.1900 150.000n 0.1900 150.020n 0.2000 154.000n 0.2000 154.020n 0.2100 158.000n 0.2100 158.020n 0.2200
+ 162.000n 0.2200 162.020n 0.2300 166.000n 0.2300 166.020n 0.2400 170.000n 0.2400 170.020n 0.2500 174.000n 0.2500 174.020n 0.0000)
Vsmp smp 0 pwl(0 0
+ 0.090n 0 0.100n {vdd} 0.150n {vdd} 0.160n 0
+ 4.090n 0 4.100n {vdd} 4.150n {vdd} 4.160n 0
+ 8.090n 0 8.100n {vdd} 8.150n {vdd} 8.160n 0
+ 12.090n 0 12.100n {vdd} 12.150n {vdd} 12.160n 0
+ 16.090n 0 16.100n {vdd} 16.150n {vdd} 16.160n 0
+ 20.090n 0 20.100n {vdd} 20.150n {vdd} 20.160n 0
+ 24.090n 0 24.100n {vdd} 24.150n {vdd} 24.160n 0
+ 28.090n 0 28.100n {vdd} 28.150n {vdd} 28.160n 0
+ 32.090n 0 32.100n {vdd} 32.150n {vdd} 32.160n 0
+ 36.090n 0 36.100n {vdd} 36.150n {vdd} 36.160n 0
+ 40.090n 0 40.100n {vdd} 40.150n {vdd} 40.160n 0
+ 44.090n 0 44.100n {vdd} 44.150n {vdd} 44.160n 0
+ 48.090n 0 48.100n {vdd} 48.150n {vdd} 48.160n 0
+ 52.090n 0 52.100n {vdd} 52.150n {vdd} 52.160n 0
+ 56.090n 0 56.100n {vdd} 56.150n {vdd} 56.160n 0
+ 60.090n 0 60.100n {vdd} 60.150n {vdd} 60.160n 0
+ 64.090n 0 64.100n {vdd} 64.150n {vdd} 64.160n 0
+ 68.090n 0 68.100n {vdd} 68.150n {vdd} 68.160n 0
+ 72.090n 0 72.100n {vdd} 72.150n {vdd} 72.160n 0
+ 76.090n 0 76.100n {vdd} 76.150n {vdd} 76.160n 0
+ 80.090n 0 80.100n {vdd} 80.150n {vdd} 80.160n 0
+ 84.090n 0 84.100n {vdd} 84.150n {vdd} 84.160n 0
+ 88.090n 0 88.100n {vdd} 88.150n {vdd} 88.160n 0
+ 92.090n 0 92.100n {vdd} 92.150n {vdd} 92.160n 0
+ 96.090n 0 96.100n {vdd} 96.150n {vdd} 96.160n 0
+ 100.090n 0 100.100n {vdd} 100.150n {vdd} 100.160n 0
+ 104.090n 0 104.100n {vdd} 104.150n {vdd} 104.160n 0
+ 108.090n 0 108.100n {vdd} 108.150n {vdd} 108.160n 0
+ 112.090n 0 112.100n {vdd} 112.150n {vdd} 112.160n 0
+ 116.090n 0 116.100n {vdd} 116.150n {vdd} 116.160n 0
+ 120.090n 0 120.100n {vdd} 120.150n {vdd} 120.160n 0
+ 124.090n 0 124.100n {vdd} 124.150n {vdd} 124.160n 0
+ 128.090n 0 128.100n {vdd} 128.150n {vdd} 128.160n 0
+ 132.090n 0 132.100n {vdd} 132.150n {vdd} 132.160n 0
+ 136.090n 0 136.100n {vdd} 136.150n {vdd} 136.160n 0
+ 140.090n 0 140.100n {vdd} 140.150n {vdd} 140.160n 0
+ 144.090n 0 144.100n {vdd} 144.150n {vdd} 144.160n 0
+ 148.090n 0 148.100n {vdd} 148.150n {vdd} 148.160n 0
+ 152.090n 0 152.100n {vdd} 152.150n {vdd} 152.160n 0
+ 156.090n 0 156.100n {vdd} 156.150n {vdd} 156.160n 0
+ 160.090n 0 160.100n {vdd} 160.150n {vdd} 160.160n 0
+ 164.090n 0 164.100n {vdd} 164.150n {vdd} 164.160n 0
+ 168.090n 0 168.100n {vdd} 168.150n {vdd} 168.160n 0
+ 172.090n 0 172.100n {vdd} 172.150n {vdd} 172.160n 0
+ 176.090n 0 176.100n {vdd} 176.150n {vdd} 176.160n 0)
Vpn pens 0 pwl(0 0
+ 0.080n 0 0.100n {vdd} 0.300n {vdd} 0.320n 0
+ 4.080n 0 4.100n {vdd} 4.300n {vdd} 4.320n 0
+ 8.080n 0 8.100n {vdd} 8.300n {vdd} 8.320n 0
+ 12.080n 0 12.100n {vdd} 12.300n {vdd} 12.320n 0
+ 16.080n 0 16.100n {vdd} 16.300n {vdd} 16.320n 0
+ 20.080n 0 20.100n {vdd} 20.300n {vdd} 20.320n 0
+ 24.080n 0 24.100n {vdd} 24.300n {vdd} 24.320n 0
+ 28.080n 0 28.100n {vdd} 28.300n {vdd} 28.320n 0
+ 32.080n 0 32.100n {vdd} 32.300n {vdd} 32.320n 0
+ 36.080n 0 36.100n {vdd} 36.300n {vdd} 36.320n 0
+ 40.080n 0 40.100n {vdd} 40.300n {vdd} 40.320n 0
+ 44.080n 0 44.100n {vdd} 44.300n {vdd} 44.320n 0
+ 48.080n 0 48.100n {vdd} 48.300n {vdd} 48.320n 0
+ 52.080n 0 52.100n {vdd} 52.300n {vdd} 52.320n 0
+ 56.080n 0 56.100n {vdd} 56.300n {vdd} 56.320n 0
+ 60.080n 0 60.100n {vdd} 60.300n {vdd} 60.320n 0
+ 64.080n 0 64.100n {vdd} 64.300n {vdd} 64.320n 0
+ 68.080n 0 68.100n {vdd} 68.300n {vdd} 68.320n 0
+ 72.080n 0 72.100n {vdd} 72.300n {vdd} 72.320n 0
+ 76.080n 0 76.100n {vdd} 76.300n {vdd} 76.320n 0
+ 80.080n 0 80.100n {vdd} 80.300n {vdd} 80.320n 0
+ 84.080n 0 84.100n {vdd} 84.300n {vdd} 84.320n 0
+ 88.080n 0 88.100n {vdd} 88.300n {vdd} 88.320n 0
+ 92.080n 0 92.100n {vdd} 92.300n {vdd} 92.320n 0
+ 96.080n 0 96.100n {vdd} 96.300n {vdd} 96.320n 0
+ 100.080n 0 100.100n {vdd} 100.300n {vdd} 100.320n 0
+ 104.080n 0 104.100n {vdd} 104.300n {vdd} 104.320n 0
+ 108.080n 0 108.100n {vdd} 108.300n {vdd} 108.320n 0
+ 112.080n 0 112.100n {vdd} 112.300n {vdd} 112.320n 0
+ 116.080n 0 116.100n {vdd} 116.300n {vdd} 116.320n 0
+ 120.080n 0 120.100n {vdd} 120.300n {vdd} 120.320n 0
+ 124.080n 0 124.100n {vdd} 124.300n {vdd} 124.320n 0
+ 128.080n 0 128.100n {vdd} 128.300n {vdd} 128.320n 0
+ 132.080n 0 132.100n {vdd} 132.300n {vdd} 132.320n 0
+ 136.080n 0 136.100n {vdd} 136.300n {vdd} 136.320n 0
+ 140.080n 0 140.100n {vdd} 140.300n {vdd} 140.320n 0
+ 144.080n 0 144.100n {vdd} 144.300n {vdd} 144.320n 0
+ 148.080n 0 148.100n {vdd} 148.300n {vdd} 148.320n 0
+ 152.080n 0 152.100n {vdd} 152.300n {vdd} 152.320n 0
+ 156.080n 0 156.100n {vdd} 156.300n {vdd} 156.320n 0
+ 160.080n 0 160.100n {vdd} 160.300n {vdd} 160.320n 0
+ 164.080n 0 164.100n {vdd} 164.300n {vdd} 164.320n 0
+ 168.080n 0 168.100n {vdd} 168.300n {vdd} 168.320n 0
+ 172.080n 0 172.100n {vdd} 172.300n {vdd} 172.320n 0
+ 176.080n 0 176.100n {vdd} 176.300n {vdd} 176.320n 0)
Rdr vdref 0 1meg
XDP 0 vdd pens pen INVx2_ASAP7_75t_R
NSWP vps smp vsp 0 nmos_lvt nfin=4
NSWN vns smp vsn 0 nmos_lvt nfin=4
Chp vsp 0 {10f*cscale}
Chn vsn 0 {10f*cscale}
XCMP vsp vsn pen sserr vdd 0 sscmp
XLD 0 vdd sserr sserrb INVx1_ASAP7_75t_R
C_w_vps vps 0 {0.15f*wscale}
C_w_vns vns 0 {0.15f*wscale}
C_w_smp smp 0 {0.15f*wscale}
C_w_pens pens 0 {0.15f*wscale}
C_w_sserrb sserrb 0 {0.15f*wscale}
.options method=trap rshunt=1e10
.control
let vv = @vdd[dc]
tran 2p 180.5n
meas tran tu_pos_cm200 when v(sserr)=0.35 rise=1 from=4.000n to=41.000n
let tq = tu_pos_cm200 - 0.3n
meas tran vd_pos_cm200 find v(vdref) at=tq
let vth_pos_cm200_mv = 1000*abs(vd_pos_cm200)
print vth_pos_cm200_mv
meas tran sc_pos_cm200 find v(sserr) at=43.500n
let sserr_clear_pos_cm200 = sc_pos_cm200/vv
print sserr_clear_pos_cm200
meas tran tu_neg_cm200 when v(sserr)=0.35 rise=1 from=44.000n to=81.000n
let tq = tu_neg_cm200 - 0.3n
meas tran vd_neg_cm200 find v(vdref) at=tq
let vth_neg_cm200_mv = 1000*abs(vd_neg_cm200)
print vth_neg_cm200_mv
meas tran sc_neg_cm200 find v(sserr) at=83.500n
let sserr_clear_neg_cm200 = sc_neg_cm200/vv
print sserr_clear_neg_cm200
meas tran tu_pos_cm150 when v(sserr)=0.35 rise=1 from=84.000n to=137.000n
let tq = tu_pos_cm150 - 0.3n
meas tran vd_pos_cm150 find v(vdref) at=tq
let vth_pos_cm150_mv = 1000*abs(vd_pos_cm150)
print vth_pos_cm150_mv
meas tran sc_pos_cm150 find v(sserr) at=139.500n
let sserr_clear_pos_cm150 = sc_pos_cm150/vv
print sserr_clear_pos_cm150
meas tran tu_pos_cm250 when v(sserr)=0.35 rise=1 from=140.000n to=177.000n
let tq = tu_pos_cm250 - 0.3n
meas tran vd_pos_cm250 find v(vdref) at=tq
let vth_pos_cm250_mv = 1000*abs(vd_pos_cm250)
print vth_pos_cm250_mv
meas tran sc_pos_cm250 find v(sserr) at=179.500n
let sserr_clear_pos_cm250 = sc_pos_cm250/vv
print sserr_clear_pos_cm250
meas tran dpa find v(vsp) at=4.28n
meas tran dpb find v(vsp) at=5.5n
meas tran dna find v(vsn) at=4.28n
meas tran dnb find v(vsn) at=5.5n
let kick_diff_mv = 1000*((dpb - dnb) - (dpa - dna))
let kick_cm_mv = 1000*((dpb + dnb) - (dpa + dna))/2
print kick_diff_mv kick_cm_mv
let vth_pos_mv = vth_pos_cm200_mv
let vth_neg_mv = vth_neg_cm200_mv
print vth_pos_mv vth_neg_mv
.endc
.end

