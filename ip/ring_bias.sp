* ring_bias: replica bias of the ring (ringclock).
* A replica half-cell (same tail, pair and load as ring_cell, the same BAND and VCTRL,
* its input pair held one side fully on) carries the full tail current into one load;
* a five-transistor amplifier compares that level (REP) with VSW and sets the tail
* gate VBP so that the high output level, i.e. the single-ended swing, equals VSW.
* Loop: REP up -> VBP up -> less tail current -> REP down (negative feedback).
* VSW is a high-impedance ladder tap: only gates load it here.
* VHIG: VDD through a PMOS held on (gate at VSS) into a capacitor. At DC it sits at
* VDD (no current flows into the gates it drives), the maximum gate drive, which keeps
* the stacks' upper devices in deep triode (linear) in every corner; the RC strips
* the ring's switching kick-back and supply noise above about 300 MHz. A diode drop
* (VDD - |Vtp|, about 0.4 V) was not used: it costs a standing current and leaves the
* upper devices, whose sources ride up to VSW, with almost no overdrive.
.subckt ring_bias VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW VBP VHIG VDD VSS
* ---- VHIG ----
NhP VHIG VSS VDD VDD pmos_lvt nfin=2   ; about 4 kohm on-resistance, the R of the RC
CH VHIG VSS {150f*cscale}              ; 150 fF: corner about 300 MHz
* ---- replica half-cell (copy of ring_cell, one side, device for device) ----
Nt1R xtR VBP VDD VDD pmos_lvt nfin=192   ; = ring_cell tail, upper
Nt2R TR VBP xtR VDD pmos_lvt nfin=192    ; = ring_cell tail, lower
NonR REP VSS TR VDD pmos_lvt nfin=224   ; on side: gate at the low level (VSS)
NoffR VSS VSW TR VDD pmos_lvt nfin=224  ; off side: gate at the high level VSW, drain to VSS
NdR REP REP VSS VSS nmos_slvt nfin=4
Nu1R REP VHIG xu1R VSS nmos_lvt nfin=4
Nu2R xu1R VHIG xu2R VSS nmos_lvt nfin=4
NvcR xu2R VCTRL VSS VSS nmos_slvt nfin=2
Nf1R REP VHIG xf1R VSS nmos_lvt nfin=12
Nf2R xf1R VHIG xf2R VSS nmos_rvt nfin=12
Nf3R xf2R VHIG VSS VSS nmos_rvt nfin=12
Ns4R REP BAND4 xs4R VSS nmos_lvt nfin=16
Nr4aR xs4R VHIG xr4R VSS nmos_rvt nfin=16
Nr4bR xr4R VHIG VSS VSS nmos_rvt nfin=16
Nv4aR xs4R VHIG xv4R VSS nmos_lvt nfin=14
Nv4bR xv4R VCTRL VSS VSS nmos_slvt nfin=4
Nd4R REP REP xd4R VSS nmos_slvt nfin=8
Nq4R xd4R BAND4 VSS VSS nmos_lvt nfin=24
Ns3R REP BAND3 xs3R VSS nmos_lvt nfin=8
Nr3aR xs3R VHIG xr3R VSS nmos_rvt nfin=8
Nr3bR xr3R VHIG VSS VSS nmos_rvt nfin=8
Nv3aR xs3R VHIG xv3R VSS nmos_lvt nfin=7
Nv3bR xv3R VCTRL VSS VSS nmos_slvt nfin=2
Nd3R REP REP xd3R VSS nmos_slvt nfin=4
Nq3R xd3R BAND3 VSS VSS nmos_lvt nfin=12
Ns2R REP BAND2 xs2R VSS nmos_lvt nfin=4
Nr2aR xs2R VHIG xr2R VSS nmos_rvt nfin=4
Nr2bR xr2R VHIG VSS VSS nmos_rvt nfin=4
Nv2aR xs2R VHIG xv2R VSS nmos_lvt nfin=4
Nv2bR xv2R VCTRL VSS VSS nmos_slvt nfin=1
Nd2R REP REP xd2R VSS nmos_slvt nfin=2
Nq2R xd2R BAND2 VSS VSS nmos_lvt nfin=6
Ns1R REP BAND1 xs1R VSS nmos_lvt nfin=2
Nr1aR xs1R VHIG xr1R VSS nmos_rvt nfin=2
Nr1bR xr1R VHIG VSS VSS nmos_rvt nfin=2
Nv1aR xs1R VHIG xv1R VSS nmos_lvt nfin=2
Nv1bR xv1R VCTRL VSS VSS nmos_slvt nfin=1
Nd1R REP REP xd1R VSS nmos_slvt nfin=1
Nq1R xd1R BAND1 VSS VSS nmos_lvt nfin=3
Ns0R REP BAND0 xs0R VSS nmos_lvt nfin=1
Nr0aR xs0R VHIG xr0R VSS nmos_rvt nfin=1
Nr0bR xr0R VHIG VSS VSS nmos_rvt nfin=1
Nd0R REP REP xd0R VSS nmos_slvt nfin=1
Nq0R xd0R BAND0 VSS VSS nmos_lvt nfin=3
CLR REP VSS {55f*cscale}                 ; = ring_cell node capacitor (replica pole with the cell's)
* ---- amplifier: slvt NMOS pair (inputs near 0.35 V), PMOS mirror, out = VBP ----
NaA DA REP SA VSS nmos_slvt nfin=4       ; REP side, into the mirror diode
NaB VBP VSW SA VSS nmos_slvt nfin=4      ; VSW side, output
NmA DA DA VDD VDD pmos_lvt nfin=2        ; mirror diode: balanced output sits near VDD-Vsg (~0.4 V), where the tail wants VBP
NmB VBP DA VDD VDD pmos_lvt nfin=2
NsA SA VHIG VSS VSS nmos_rvt nfin=2      ; tail about 20 uA, gate at VHIG
CB VBP VDD {200f*cscale}                 ; dominant pole, to VDD so the tail gate follows supply steps
* ---- wire loads (replica cell plus amplifier, about 5 um x 3 um) ----
C_w_VCTRL VCTRL 0 {0.3f*wscale}
C_w_VSW VSW 0 {0.3f*wscale}
C_w_VBP VBP 0 {1.0f*wscale}
C_w_VHIG VHIG 0 {1.0f*wscale}
C_w_BAND4 BAND4 0 {0.2f*wscale}
C_w_BAND3 BAND3 0 {0.2f*wscale}
C_w_BAND2 BAND2 0 {0.2f*wscale}
C_w_BAND1 BAND1 0 {0.2f*wscale}
C_w_BAND0 BAND0 0 {0.2f*wscale}
C_w_TR TR 0 {0.6f*wscale}
C_w_xtR xtR 0 {0.4f*wscale}
C_w_REP REP 0 {0.5f*wscale}
C_w_DA DA 0 {0.2f*wscale}
C_w_SA SA 0 {0.2f*wscale}
C_w_xu1R xu1R 0 {0.15f*wscale}
C_w_xu2R xu2R 0 {0.15f*wscale}
C_w_xf1R xf1R 0 {0.15f*wscale}
C_w_xf2R xf2R 0 {0.15f*wscale}
C_w_xs4R xs4R 0 {0.15f*wscale}
C_w_xr4R xr4R 0 {0.15f*wscale}
C_w_xv4R xv4R 0 {0.15f*wscale}
C_w_xd4R xd4R 0 {0.15f*wscale}
C_w_xs3R xs3R 0 {0.15f*wscale}
C_w_xr3R xr3R 0 {0.15f*wscale}
C_w_xv3R xv3R 0 {0.15f*wscale}
C_w_xd3R xd3R 0 {0.15f*wscale}
C_w_xs2R xs2R 0 {0.15f*wscale}
C_w_xr2R xr2R 0 {0.15f*wscale}
C_w_xv2R xv2R 0 {0.15f*wscale}
C_w_xd2R xd2R 0 {0.15f*wscale}
C_w_xs1R xs1R 0 {0.15f*wscale}
C_w_xr1R xr1R 0 {0.15f*wscale}
C_w_xv1R xv1R 0 {0.15f*wscale}
C_w_xd1R xd1R 0 {0.15f*wscale}
C_w_xs0R xs0R 0 {0.15f*wscale}
C_w_xr0R xr0R 0 {0.15f*wscale}
C_w_xd0R xd0R 0 {0.15f*wscale}
.ends ring_bias
