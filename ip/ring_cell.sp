* ring_cell: differential delay cell of the four-stage ring (ringclock).
* PMOS input pair with a two-device PMOS tail from VDD; NMOS load on each side to VSS
* after Min and Jeong, "Improvement of Linearity in Delay Cell Loads for Differential
* Ring Oscillator" (2003, in Korean; title in translation): a diode-connected device
* beside a series stack of triode devices whose upper gates sit at VHIG (near VDD).
* Every part of the load is such a linearized unit: the base (diode, fixed stack and a
* VCTRL stack) and five binary-weighted band segments, each with its own switch, triode
* stack, VCTRL stack (bits 4..1) and its own slvt diode on OUT with its own switch to VSS.
* ring_bias holds the high output level at VSW, so the tail current follows the load
* and f ~ G_load / C_node: 31 LSB units on a base of about 13, VCTRL about +-8 % a band.
* Stage gain goes as the pair's gm/ID times VSW/2: the pair runs near 1 uA a fin.
* INP low turns on the device that drives OUTN (inverting cell). Outputs swing between
* about VSS and VSW (low common mode, for the NMOS sampler and PMOS-input buffers).
* LSB unit: switch lvt 1 fin + two rvt 1 fin at VHIG, about 18.5 uA at 0.35 V (tt).
.subckt ring_cell INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS
Nt1 xt VBP VDD VDD pmos_lvt nfin=192   ; tail, upper: a two-device stack for flicker; top band at ss_hot near 0.65 mA
Nt2 T VBP xt VDD pmos_lvt nfin=192    ; tail, lower: same gate
NinA OUTN INP T VDD pmos_lvt nfin=224  ; pair: near 1 uA a fin, gm/ID for a stage gain above 2.3 at ss_hot
NinB OUTP INN T VDD pmos_lvt nfin=224  ; (matches NinA)
* ---- load, OUTP ----
NdP OUTP OUTP VSS VSS nmos_slvt nfin=4  ; base diode: straightens the stacks' compressive I-V (6 over-corrects)
Nu1P OUTP VHIG xu1P VSS nmos_lvt nfin=4  ; base VCTRL stack, upper: deep triode at VHIG
Nu2P xu1P VHIG xu2P VSS nmos_lvt nfin=4  ; base VCTRL stack, upper: with Nu1 about 4x the bottom, so f(VCTRL) stays straight
NvcP xu2P VCTRL VSS VSS nmos_slvt nfin=2  ; base VCTRL stack, bottom: slvt, conducts from VLO; Kvco/f about 0.55 /V
Nf1P OUTP VHIG xf1P VSS nmos_lvt nfin=12  ; base fixed stack: with diode and VCTRL stack about 13 LSB units
Nf2P xf1P VHIG xf2P VSS nmos_rvt nfin=12  ; base fixed stack
Nf3P xf2P VHIG VSS VSS nmos_rvt nfin=12  ; base fixed stack
Ns4P OUTP BAND4 xs4P VSS nmos_lvt nfin=16  ; band 4 switch, 16 LSB units
Nr4aP xs4P VHIG xr4P VSS nmos_rvt nfin=16  ; band 4 triode stack
Nr4bP xr4P VHIG VSS VSS nmos_rvt nfin=16  ; band 4 triode stack
Nv4aP xs4P VHIG xv4P VSS nmos_lvt nfin=14  ; band 4 VCTRL stack: the band's own tuning, Kvco/f flat over bands; upper about 3.5x the bottom
Nv4bP xv4P VCTRL VSS VSS nmos_slvt nfin=4  ; band 4 VCTRL stack, bottom
Nd4P OUTP OUTP xd4P VSS nmos_slvt nfin=8  ; band 4 diode on OUT, about half a fin a unit
Nq4P xd4P BAND4 VSS VSS nmos_lvt nfin=24  ; band 4 diode's own switch, 3x the diode: drops little
Ns3P OUTP BAND3 xs3P VSS nmos_lvt nfin=8  ; band 3 switch, 8 LSB units
Nr3aP xs3P VHIG xr3P VSS nmos_rvt nfin=8  ; band 3 triode stack
Nr3bP xr3P VHIG VSS VSS nmos_rvt nfin=8  ; band 3 triode stack
Nv3aP xs3P VHIG xv3P VSS nmos_lvt nfin=7  ; band 3 VCTRL stack: the band's own tuning, Kvco/f flat over bands; upper about 3.5x the bottom
Nv3bP xv3P VCTRL VSS VSS nmos_slvt nfin=2  ; band 3 VCTRL stack, bottom
Nd3P OUTP OUTP xd3P VSS nmos_slvt nfin=4  ; band 3 diode on OUT, about half a fin a unit
Nq3P xd3P BAND3 VSS VSS nmos_lvt nfin=12  ; band 3 diode's own switch, 3x the diode: drops little
Ns2P OUTP BAND2 xs2P VSS nmos_lvt nfin=4  ; band 2 switch, 4 LSB units
Nr2aP xs2P VHIG xr2P VSS nmos_rvt nfin=4  ; band 2 triode stack
Nr2bP xr2P VHIG VSS VSS nmos_rvt nfin=4  ; band 2 triode stack
Nv2aP xs2P VHIG xv2P VSS nmos_lvt nfin=4  ; band 2 VCTRL stack: the band's own tuning, Kvco/f flat over bands; upper about 3.5x the bottom
Nv2bP xv2P VCTRL VSS VSS nmos_slvt nfin=1  ; band 2 VCTRL stack, bottom
Nd2P OUTP OUTP xd2P VSS nmos_slvt nfin=2  ; band 2 diode on OUT, about half a fin a unit
Nq2P xd2P BAND2 VSS VSS nmos_lvt nfin=6  ; band 2 diode's own switch, 3x the diode: drops little
Ns1P OUTP BAND1 xs1P VSS nmos_lvt nfin=2  ; band 1 switch, 2 LSB units
Nr1aP xs1P VHIG xr1P VSS nmos_rvt nfin=2  ; band 1 triode stack
Nr1bP xr1P VHIG VSS VSS nmos_rvt nfin=2  ; band 1 triode stack
Nv1aP xs1P VHIG xv1P VSS nmos_lvt nfin=2  ; band 1 VCTRL stack: the band's own tuning, Kvco/f flat over bands; upper about 3.5x the bottom
Nv1bP xv1P VCTRL VSS VSS nmos_slvt nfin=1  ; band 1 VCTRL stack, bottom (one fin each, the least; bit 0 has none)
Nd1P OUTP OUTP xd1P VSS nmos_slvt nfin=1  ; band 1 diode on OUT, about half a fin a unit (one fin at least)
Nq1P xd1P BAND1 VSS VSS nmos_lvt nfin=3  ; band 1 diode's own switch, 3x the diode: drops little
Ns0P OUTP BAND0 xs0P VSS nmos_lvt nfin=1  ; band 0 switch, 1 LSB unit
Nr0aP xs0P VHIG xr0P VSS nmos_rvt nfin=1  ; band 0 triode stack
Nr0bP xr0P VHIG VSS VSS nmos_rvt nfin=1  ; band 0 triode stack
Nd0P OUTP OUTP xd0P VSS nmos_slvt nfin=1  ; band 0 diode on OUT, about half a fin a unit (one fin at least)
Nq0P xd0P BAND0 VSS VSS nmos_lvt nfin=3  ; band 0 diode's own switch, 3x the diode: drops little
CLP OUTP VSS {55f*cscale}                 ; node capacitor: 4.0 GHz mid-range, coverage margins balanced over corners
* ---- load, OUTN (as OUTP) ----
NdN OUTN OUTN VSS VSS nmos_slvt nfin=4
Nu1N OUTN VHIG xu1N VSS nmos_lvt nfin=4
Nu2N xu1N VHIG xu2N VSS nmos_lvt nfin=4
NvcN xu2N VCTRL VSS VSS nmos_slvt nfin=2
Nf1N OUTN VHIG xf1N VSS nmos_lvt nfin=12
Nf2N xf1N VHIG xf2N VSS nmos_rvt nfin=12
Nf3N xf2N VHIG VSS VSS nmos_rvt nfin=12
Ns4N OUTN BAND4 xs4N VSS nmos_lvt nfin=16
Nr4aN xs4N VHIG xr4N VSS nmos_rvt nfin=16
Nr4bN xr4N VHIG VSS VSS nmos_rvt nfin=16
Nv4aN xs4N VHIG xv4N VSS nmos_lvt nfin=14
Nv4bN xv4N VCTRL VSS VSS nmos_slvt nfin=4
Nd4N OUTN OUTN xd4N VSS nmos_slvt nfin=8
Nq4N xd4N BAND4 VSS VSS nmos_lvt nfin=24
Ns3N OUTN BAND3 xs3N VSS nmos_lvt nfin=8
Nr3aN xs3N VHIG xr3N VSS nmos_rvt nfin=8
Nr3bN xr3N VHIG VSS VSS nmos_rvt nfin=8
Nv3aN xs3N VHIG xv3N VSS nmos_lvt nfin=7
Nv3bN xv3N VCTRL VSS VSS nmos_slvt nfin=2
Nd3N OUTN OUTN xd3N VSS nmos_slvt nfin=4
Nq3N xd3N BAND3 VSS VSS nmos_lvt nfin=12
Ns2N OUTN BAND2 xs2N VSS nmos_lvt nfin=4
Nr2aN xs2N VHIG xr2N VSS nmos_rvt nfin=4
Nr2bN xr2N VHIG VSS VSS nmos_rvt nfin=4
Nv2aN xs2N VHIG xv2N VSS nmos_lvt nfin=4
Nv2bN xv2N VCTRL VSS VSS nmos_slvt nfin=1
Nd2N OUTN OUTN xd2N VSS nmos_slvt nfin=2
Nq2N xd2N BAND2 VSS VSS nmos_lvt nfin=6
Ns1N OUTN BAND1 xs1N VSS nmos_lvt nfin=2
Nr1aN xs1N VHIG xr1N VSS nmos_rvt nfin=2
Nr1bN xr1N VHIG VSS VSS nmos_rvt nfin=2
Nv1aN xs1N VHIG xv1N VSS nmos_lvt nfin=2
Nv1bN xv1N VCTRL VSS VSS nmos_slvt nfin=1
Nd1N OUTN OUTN xd1N VSS nmos_slvt nfin=1
Nq1N xd1N BAND1 VSS VSS nmos_lvt nfin=3
Ns0N OUTN BAND0 xs0N VSS nmos_lvt nfin=1
Nr0aN xs0N VHIG xr0N VSS nmos_rvt nfin=1
Nr0bN xr0N VHIG VSS VSS nmos_rvt nfin=1
Nd0N OUTN OUTN xd0N VSS nmos_slvt nfin=1
Nq0N xd0N BAND0 VSS VSS nmos_lvt nfin=3
CLN OUTN VSS {55f*cscale}                 ; (matches CLP)
* ---- wire loads (cell about 4 um x 3 um; outputs run to the next cell and a tap) ----
C_w_OUTP OUTP 0 {1.0f*wscale}
C_w_OUTN OUTN 0 {1.0f*wscale}
C_w_INP INP 0 {0.3f*wscale}
C_w_INN INN 0 {0.3f*wscale}
C_w_T T 0 {0.6f*wscale}
C_w_xt xt 0 {0.4f*wscale}
C_w_VCTRL VCTRL 0 {0.4f*wscale}
C_w_VHIG VHIG 0 {0.4f*wscale}
C_w_VBP VBP 0 {0.3f*wscale}
C_w_BAND4 BAND4 0 {0.2f*wscale}
C_w_BAND3 BAND3 0 {0.2f*wscale}
C_w_BAND2 BAND2 0 {0.2f*wscale}
C_w_BAND1 BAND1 0 {0.2f*wscale}
C_w_BAND0 BAND0 0 {0.2f*wscale}
C_w_xu1P xu1P 0 {0.15f*wscale}
C_w_xu2P xu2P 0 {0.15f*wscale}
C_w_xf1P xf1P 0 {0.15f*wscale}
C_w_xf2P xf2P 0 {0.15f*wscale}
C_w_xs4P xs4P 0 {0.15f*wscale}
C_w_xr4P xr4P 0 {0.15f*wscale}
C_w_xv4P xv4P 0 {0.15f*wscale}
C_w_xd4P xd4P 0 {0.15f*wscale}
C_w_xs3P xs3P 0 {0.15f*wscale}
C_w_xr3P xr3P 0 {0.15f*wscale}
C_w_xv3P xv3P 0 {0.15f*wscale}
C_w_xd3P xd3P 0 {0.15f*wscale}
C_w_xs2P xs2P 0 {0.15f*wscale}
C_w_xr2P xr2P 0 {0.15f*wscale}
C_w_xv2P xv2P 0 {0.15f*wscale}
C_w_xd2P xd2P 0 {0.15f*wscale}
C_w_xs1P xs1P 0 {0.15f*wscale}
C_w_xr1P xr1P 0 {0.15f*wscale}
C_w_xv1P xv1P 0 {0.15f*wscale}
C_w_xd1P xd1P 0 {0.15f*wscale}
C_w_xs0P xs0P 0 {0.15f*wscale}
C_w_xr0P xr0P 0 {0.15f*wscale}
C_w_xd0P xd0P 0 {0.15f*wscale}
C_w_xu1N xu1N 0 {0.15f*wscale}
C_w_xu2N xu2N 0 {0.15f*wscale}
C_w_xf1N xf1N 0 {0.15f*wscale}
C_w_xf2N xf2N 0 {0.15f*wscale}
C_w_xs4N xs4N 0 {0.15f*wscale}
C_w_xr4N xr4N 0 {0.15f*wscale}
C_w_xv4N xv4N 0 {0.15f*wscale}
C_w_xd4N xd4N 0 {0.15f*wscale}
C_w_xs3N xs3N 0 {0.15f*wscale}
C_w_xr3N xr3N 0 {0.15f*wscale}
C_w_xv3N xv3N 0 {0.15f*wscale}
C_w_xd3N xd3N 0 {0.15f*wscale}
C_w_xs2N xs2N 0 {0.15f*wscale}
C_w_xr2N xr2N 0 {0.15f*wscale}
C_w_xv2N xv2N 0 {0.15f*wscale}
C_w_xd2N xd2N 0 {0.15f*wscale}
C_w_xs1N xs1N 0 {0.15f*wscale}
C_w_xr1N xr1N 0 {0.15f*wscale}
C_w_xv1N xv1N 0 {0.15f*wscale}
C_w_xd1N xd1N 0 {0.15f*wscale}
C_w_xs0N xs0N 0 {0.15f*wscale}
C_w_xr0N xr0N 0 {0.15f*wscale}
C_w_xd0N xd0N 0 {0.15f*wscale}
.ends ring_cell
