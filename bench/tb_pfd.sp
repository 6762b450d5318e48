pfd bench: UP/DN width against phase error, dead-zone edges, FLAG
* REFCK and DIVCK: 20 ps edges through kit INVx2 drivers (source impedance).
* DIVCK is a 300 ps high pulse, as the TSPC divider gives.
* Cycle k: REFCK rises at 2 + 4 k ns, DIVCK at the same + e_k.
* e rises through each half (DZW = 0, then 1), so a FLAG read after a
* cycle sees that cycle's pulse only: DN (e < 0) ends before the flag
* clock of the same cycle, UP (e > 0) is read one cycle later. flag_clear
* reads FLAG one cycle after that: 0 when the next cycle is in the zone.
* UP/DN are loaded by the helper pump (fllcp) on its loop filter.
* Starts from all-zero node voltages (uic, as the loop runs) with the
* filter set by .ic: the operating point of the kit-cell drivers failed at
* ff_cold and ss_cold. rshunt stays for the kit drivers.
* Widths: area of UP (DN) over +-2 ns about the cycle's REFCK edge / vdd.
* dz_*: e - width at |e| = 150 ps (narrow) and 1200 ps (wide); the width
* grows with slope 1 beyond the zone (checked by the 300/1500 ps points).
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Vref refs 0 pwl(
+ 0 {vdd}
+ 1.9900n {vdd} 2.0100n 0 3.9900n 0 4.0100n {vdd}
+ 5.9900n {vdd} 6.0100n 0 7.9900n 0 8.0100n {vdd}
+ 9.9900n {vdd} 10.0100n 0 11.9900n 0 12.0100n {vdd}
+ 13.9900n {vdd} 14.0100n 0 15.9900n 0 16.0100n {vdd}
+ 17.9900n {vdd} 18.0100n 0 19.9900n 0 20.0100n {vdd}
+ 21.9900n {vdd} 22.0100n 0 23.9900n 0 24.0100n {vdd}
+ 25.9900n {vdd} 26.0100n 0 27.9900n 0 28.0100n {vdd}
+ 29.9900n {vdd} 30.0100n 0 31.9900n 0 32.0100n {vdd}
+ 33.9900n {vdd} 34.0100n 0 35.9900n 0 36.0100n {vdd}
+ 37.9900n {vdd} 38.0100n 0 39.9900n 0 40.0100n {vdd}
+ 41.9900n {vdd} 42.0100n 0 43.9900n 0 44.0100n {vdd}
+ 45.9900n {vdd} 46.0100n 0 47.9900n 0 48.0100n {vdd}
+ 49.9900n {vdd} 50.0100n 0 51.9900n 0 52.0100n {vdd}
+ 53.9900n {vdd} 54.0100n 0 55.9900n 0 56.0100n {vdd}
+ 57.9900n {vdd} 58.0100n 0 59.9900n 0 60.0100n {vdd}
+ 61.9900n {vdd} 62.0100n 0 63.9900n 0 64.0100n {vdd}
+ 65.9900n {vdd} 66.0100n 0 67.9900n 0 68.0100n {vdd}
+ 69.9900n {vdd} 70.0100n 0 71.9900n 0 72.0100n {vdd}
+ 73.9900n {vdd} 74.0100n 0 75.9900n 0 76.0100n {vdd}
+ 77.9900n {vdd} 78.0100n 0 79.9900n 0 80.0100n {vdd}
+ )
Vdiv divs 0 pwl(
+ 0 {vdd}
+ 1.9900n {vdd} 2.0100n 0 2.2900n 0 2.3100n {vdd}
+ 5.6900n {vdd} 5.7100n 0 5.9900n 0 6.0100n {vdd}
+ 9.8400n {vdd} 9.8600n 0 10.1400n 0 10.1600n {vdd}
+ 13.9000n {vdd} 13.9200n 0 14.2000n 0 14.2200n {vdd}
+ 17.9600n {vdd} 17.9800n 0 18.2600n 0 18.2800n {vdd}
+ 21.9900n {vdd} 22.0100n 0 22.2900n 0 22.3100n {vdd}
+ 26.0200n {vdd} 26.0400n 0 26.3200n 0 26.3400n {vdd}
+ 30.0800n {vdd} 30.1000n 0 30.3800n 0 30.4000n {vdd}
+ 34.1400n {vdd} 34.1600n 0 34.4400n 0 34.4600n {vdd}
+ 38.2900n {vdd} 38.3100n 0 38.5900n 0 38.6100n {vdd}
+ 41.9900n {vdd} 42.0100n 0 42.2900n 0 42.3100n {vdd}
+ 44.4900n {vdd} 44.5100n 0 44.7900n 0 44.8100n {vdd}
+ 48.7900n {vdd} 48.8100n 0 49.0900n 0 49.1100n {vdd}
+ 53.3900n {vdd} 53.4100n 0 53.6900n 0 53.7100n {vdd}
+ 57.9900n {vdd} 58.0100n 0 58.2900n 0 58.3100n {vdd}
+ 62.5900n {vdd} 62.6100n 0 62.8900n 0 62.9100n {vdd}
+ 67.1900n {vdd} 67.2100n 0 67.4900n 0 67.5100n {vdd}
+ 71.4900n {vdd} 71.5100n 0 71.7900n 0 71.8100n {vdd}
+ 73.9900n {vdd} 74.0100n 0 74.2900n 0 74.3100n {vdd}
+ )
Vdzw dzw 0 pwl(0 0 41.000n 0 41.020n {vdd})
XDR 0 vdd refs refck INVx2_ASAP7_75t_R
XDD 0 vdd divs divck INVx2_ASAP7_75t_R
Xpfd refck divck dzw up dn flag vdd 0 pfd
* next stage: the helper pump, on, into the loop filter; VBN from a
* resistor-fed diode (the bias block's reference, 2 uA at tt)
XCP up dn vdd vctrl vbn vdd 0 fllcp
Rbn vdd vbn {200k*rscale}
Nbn vbn vbn 0 0 nmos_lvt nfin=2
Rf vctrl vf {10k*rscale}
Cf1 vf 0 {30p*cscale}
Cf2 vctrl 0 {0.3p*cscale}
XFL 0 vdd flag flagl INVx1_ASAP7_75t_R
C_w_refs refs 0 {0.15f*wscale}
C_w_divs divs 0 {0.15f*wscale}
C_w_vf vf 0 {0.15f*wscale}
C_w_vbn vbn 0 {0.15f*wscale}
C_w_flagl flagl 0 {0.15f*wscale}
.ic v(vf)=0.35 v(vctrl)=0.35
.options method=trap rshunt=1e10
.tran 2p 78.6n 0 2p uic
.meas tran aup_narrow_m300 integ v(up) from=4.000n to=8.000n
.meas tran adn_narrow_m300 integ v(dn) from=4.000n to=8.000n
.meas tran up_ps_narrow_m300 param='aup_narrow_m300/vdd*1e12'
.meas tran dn_ps_narrow_m300 param='adn_narrow_m300/vdd*1e12'
.meas tran fl_narrow_m300 find v(flag) at=6.500n
.meas tran flag_narrow_m300 param='fl_narrow_m300/vdd'
.meas tran fc_narrow_m300 find v(flag) at=10.500n
.meas tran flag_clear_narrow_m300 param='fc_narrow_m300/vdd'
.meas tran aup_narrow_m150 integ v(up) from=8.000n to=12.000n
.meas tran adn_narrow_m150 integ v(dn) from=8.000n to=12.000n
.meas tran up_ps_narrow_m150 param='aup_narrow_m150/vdd*1e12'
.meas tran dn_ps_narrow_m150 param='adn_narrow_m150/vdd*1e12'
.meas tran fl_narrow_m150 find v(flag) at=10.500n
.meas tran flag_narrow_m150 param='fl_narrow_m150/vdd'
.meas tran fc_narrow_m150 find v(flag) at=14.500n
.meas tran flag_clear_narrow_m150 param='fc_narrow_m150/vdd'
.meas tran aup_narrow_m90 integ v(up) from=12.000n to=16.000n
.meas tran adn_narrow_m90 integ v(dn) from=12.000n to=16.000n
.meas tran up_ps_narrow_m90 param='aup_narrow_m90/vdd*1e12'
.meas tran dn_ps_narrow_m90 param='adn_narrow_m90/vdd*1e12'
.meas tran fl_narrow_m90 find v(flag) at=14.500n
.meas tran flag_narrow_m90 param='fl_narrow_m90/vdd'
.meas tran fc_narrow_m90 find v(flag) at=18.500n
.meas tran flag_clear_narrow_m90 param='fc_narrow_m90/vdd'
.meas tran aup_narrow_m30 integ v(up) from=16.000n to=20.000n
.meas tran adn_narrow_m30 integ v(dn) from=16.000n to=20.000n
.meas tran up_ps_narrow_m30 param='aup_narrow_m30/vdd*1e12'
.meas tran dn_ps_narrow_m30 param='adn_narrow_m30/vdd*1e12'
.meas tran fl_narrow_m30 find v(flag) at=18.500n
.meas tran flag_narrow_m30 param='fl_narrow_m30/vdd'
.meas tran fc_narrow_m30 find v(flag) at=22.500n
.meas tran flag_clear_narrow_m30 param='fc_narrow_m30/vdd'
.meas tran aup_narrow_p0 integ v(up) from=20.000n to=24.000n
.meas tran adn_narrow_p0 integ v(dn) from=20.000n to=24.000n
.meas tran up_ps_narrow_p0 param='aup_narrow_p0/vdd*1e12'
.meas tran dn_ps_narrow_p0 param='adn_narrow_p0/vdd*1e12'
.meas tran fl_narrow_p0 find v(flag) at=26.500n
.meas tran flag_narrow_p0 param='fl_narrow_p0/vdd'
.meas tran fc_narrow_p0 find v(flag) at=30.500n
.meas tran flag_clear_narrow_p0 param='fc_narrow_p0/vdd'
.meas tran aup_narrow_p30 integ v(up) from=24.000n to=28.000n
.meas tran adn_narrow_p30 integ v(dn) from=24.000n to=28.000n
.meas tran up_ps_narrow_p30 param='aup_narrow_p30/vdd*1e12'
.meas tran dn_ps_narrow_p30 param='adn_narrow_p30/vdd*1e12'
.meas tran fl_narrow_p30 find v(flag) at=30.500n
.meas tran flag_narrow_p30 param='fl_narrow_p30/vdd'
.meas tran fc_narrow_p30 find v(flag) at=34.500n
.meas tran flag_clear_narrow_p30 param='fc_narrow_p30/vdd'
.meas tran aup_narrow_p90 integ v(up) from=28.000n to=32.000n
.meas tran adn_narrow_p90 integ v(dn) from=28.000n to=32.000n
.meas tran up_ps_narrow_p90 param='aup_narrow_p90/vdd*1e12'
.meas tran dn_ps_narrow_p90 param='adn_narrow_p90/vdd*1e12'
.meas tran fl_narrow_p90 find v(flag) at=34.500n
.meas tran flag_narrow_p90 param='fl_narrow_p90/vdd'
.meas tran fc_narrow_p90 find v(flag) at=38.500n
.meas tran flag_clear_narrow_p90 param='fc_narrow_p90/vdd'
.meas tran aup_narrow_p150 integ v(up) from=32.000n to=36.000n
.meas tran adn_narrow_p150 integ v(dn) from=32.000n to=36.000n
.meas tran up_ps_narrow_p150 param='aup_narrow_p150/vdd*1e12'
.meas tran dn_ps_narrow_p150 param='adn_narrow_p150/vdd*1e12'
.meas tran fl_narrow_p150 find v(flag) at=38.500n
.meas tran flag_narrow_p150 param='fl_narrow_p150/vdd'
.meas tran fc_narrow_p150 find v(flag) at=42.500n
.meas tran flag_clear_narrow_p150 param='fc_narrow_p150/vdd'
.meas tran aup_narrow_p300 integ v(up) from=36.000n to=40.000n
.meas tran adn_narrow_p300 integ v(dn) from=36.000n to=40.000n
.meas tran up_ps_narrow_p300 param='aup_narrow_p300/vdd*1e12'
.meas tran dn_ps_narrow_p300 param='adn_narrow_p300/vdd*1e12'
.meas tran fl_narrow_p300 find v(flag) at=42.500n
.meas tran flag_narrow_p300 param='fl_narrow_p300/vdd'
.meas tran fc_narrow_p300 find v(flag) at=46.500n
.meas tran flag_clear_narrow_p300 param='fc_narrow_p300/vdd'
.meas tran aup_wide_m1500 integ v(up) from=44.000n to=48.000n
.meas tran adn_wide_m1500 integ v(dn) from=44.000n to=48.000n
.meas tran up_ps_wide_m1500 param='aup_wide_m1500/vdd*1e12'
.meas tran dn_ps_wide_m1500 param='adn_wide_m1500/vdd*1e12'
.meas tran fl_wide_m1500 find v(flag) at=46.500n
.meas tran flag_wide_m1500 param='fl_wide_m1500/vdd'
.meas tran fc_wide_m1500 find v(flag) at=50.500n
.meas tran flag_clear_wide_m1500 param='fc_wide_m1500/vdd'
.meas tran aup_wide_m1200 integ v(up) from=48.000n to=52.000n
.meas tran adn_wide_m1200 integ v(dn) from=48.000n to=52.000n
.meas tran up_ps_wide_m1200 param='aup_wide_m1200/vdd*1e12'
.meas tran dn_ps_wide_m1200 param='adn_wide_m1200/vdd*1e12'
.meas tran fl_wide_m1200 find v(flag) at=50.500n
.meas tran flag_wide_m1200 param='fl_wide_m1200/vdd'
.meas tran fc_wide_m1200 find v(flag) at=54.500n
.meas tran flag_clear_wide_m1200 param='fc_wide_m1200/vdd'
.meas tran aup_wide_m600 integ v(up) from=52.000n to=56.000n
.meas tran adn_wide_m600 integ v(dn) from=52.000n to=56.000n
.meas tran up_ps_wide_m600 param='aup_wide_m600/vdd*1e12'
.meas tran dn_ps_wide_m600 param='adn_wide_m600/vdd*1e12'
.meas tran fl_wide_m600 find v(flag) at=54.500n
.meas tran flag_wide_m600 param='fl_wide_m600/vdd'
.meas tran fc_wide_m600 find v(flag) at=58.500n
.meas tran flag_clear_wide_m600 param='fc_wide_m600/vdd'
.meas tran aup_wide_p600 integ v(up) from=60.000n to=64.000n
.meas tran adn_wide_p600 integ v(dn) from=60.000n to=64.000n
.meas tran up_ps_wide_p600 param='aup_wide_p600/vdd*1e12'
.meas tran dn_ps_wide_p600 param='adn_wide_p600/vdd*1e12'
.meas tran fl_wide_p600 find v(flag) at=66.500n
.meas tran flag_wide_p600 param='fl_wide_p600/vdd'
.meas tran fc_wide_p600 find v(flag) at=70.500n
.meas tran flag_clear_wide_p600 param='fc_wide_p600/vdd'
.meas tran aup_wide_p1200 integ v(up) from=64.000n to=68.000n
.meas tran adn_wide_p1200 integ v(dn) from=64.000n to=68.000n
.meas tran up_ps_wide_p1200 param='aup_wide_p1200/vdd*1e12'
.meas tran dn_ps_wide_p1200 param='adn_wide_p1200/vdd*1e12'
.meas tran fl_wide_p1200 find v(flag) at=70.500n
.meas tran flag_wide_p1200 param='fl_wide_p1200/vdd'
.meas tran fc_wide_p1200 find v(flag) at=74.500n
.meas tran flag_clear_wide_p1200 param='fc_wide_p1200/vdd'
.meas tran aup_wide_p1500 integ v(up) from=68.000n to=72.000n
.meas tran adn_wide_p1500 integ v(dn) from=68.000n to=72.000n
.meas tran up_ps_wide_p1500 param='aup_wide_p1500/vdd*1e12'
.meas tran dn_ps_wide_p1500 param='adn_wide_p1500/vdd*1e12'
.meas tran fl_wide_p1500 find v(flag) at=74.500n
.meas tran flag_wide_p1500 param='fl_wide_p1500/vdd'
.meas tran fc_wide_p1500 find v(flag) at=78.500n
.meas tran flag_clear_wide_p1500 param='fc_wide_p1500/vdd'
.meas tran dz_narrow_up_ps param='150 - up_ps_narrow_p150'
.meas tran dz_narrow_dn_ps param='150 - dn_ps_narrow_m150'
.meas tran dz_narrow_ps param='min(dz_narrow_up_ps, dz_narrow_dn_ps)'
.meas tran dz_narrow_max_ps param='max(dz_narrow_up_ps, dz_narrow_dn_ps)'
.meas tran slope_narrow_up param='(up_ps_narrow_p300 - up_ps_narrow_p150)/150'
.meas tran slope_narrow_dn param='(dn_ps_narrow_m300 - dn_ps_narrow_m150)/150'
.meas tran dz_wide_up_ps param='1200 - up_ps_wide_p1200'
.meas tran dz_wide_dn_ps param='1200 - dn_ps_wide_m1200'
.meas tran dz_wide_ps param='min(dz_wide_up_ps, dz_wide_dn_ps)'
.meas tran dz_wide_max_ps param='max(dz_wide_up_ps, dz_wide_dn_ps)'
.meas tran slope_wide_up param='(up_ps_wide_p1500 - up_ps_wide_p1200)/300'
.meas tran slope_wide_dn param='(dn_ps_wide_m1500 - dn_ps_wide_m1200)/300'
.end
