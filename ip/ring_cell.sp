* ring_cell: differential delay cell of the four-stage ring (ringclock).
* PMOS input pair with a PMOS tail from VDD; NMOS load on each side to VSS after
* Min and Jeong, "Improvement of Linearity in Delay Cell Loads for Differential
* Ring Oscillator" (2003, in Korean; title in translation): a diode-connected
* device beside a series stack of triode devices whose upper gates sit at VHIG
* (near VDD) and whose last (bottom) gate takes VCTRL.
* Beside that load: a fixed triode stack (the base conductance) and five
* binary-weighted triode stacks switched by BAND[4:0] (switch gate = the band bit,
* full-swing logic level; 2^k LSB units each). ring_bias holds the high output
* level at VSW, so the tail current follows the load and f ~ G_load / C_node:
* the bands step G in 31 equal LSBs on a base of about 16 (about 3x over the
* codes) and VCTRL trims G by about +-7 % at 4 GHz.
* INP low turns on the device that drives OUTN (inverting cell). Outputs swing
* between about VSS and VSW (low common mode, for PMOS-input pairs downstream).
* LSB unit: switch lvt 1 fin + two rvt 1 fin at VHIG, about 13.5 uA at 0.35 V (tt).
* Sizes: short sweeps of the kit's devices (unit load I-V against VCTRL, ring runs);
* docs/devtables.md agrees on the per-fin currents used (lvt 5.8, slvt 11.2 uA at 0.35 V).
.subckt ring_cell INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS
Ntail T VBP VDD VDD pmos_lvt nfin=96         ; tail: top band at ss_hot (about 0.9 mA) with VBP near 0.27 V, clear of the amplifier floor
NinA OUTN INP T VDD pmos_lvt nfin=56         ; pair: wide, moderate inversion, stage gain above sqrt(2) at the 0.35 V swing
NinB OUTP INN T VDD pmos_lvt nfin=56         ; (matches NinA)
* ---- load, OUTP ----
NdP OUTP OUTP VSS VSS nmos_slvt nfin=6          ; diode: conducts in the upper half of the swing, straightens the stacks' compressive curve
Nu1P OUTP VHIG xu1P VSS nmos_lvt nfin=7       ; VCTRL stack, upper: deep triode at VHIG
Nu2P xu1P VHIG xu2P VSS nmos_lvt nfin=7     ; VCTRL stack, upper: with Nu1 limits the stack so Kvco is about 2 GHz/V
NvcP xu2P VCTRL VSS VSS nmos_slvt nfin=3      ; VCTRL stack, bottom: slvt so it conducts from VLO = 0.21 V; 3 fins set the window's +-7 %
Nf1P OUTP VHIG xf1P VSS nmos_lvt nfin=8       ; base stack, 8 LSB units (with the VCTRL stack and diode about 16)
Nf2P xf1P VHIG xf2P VSS nmos_rvt nfin=8     ; base stack
Nf3P xf2P VHIG VSS VSS nmos_rvt nfin=8        ; base stack
Ns4P OUTP BAND4 xs4P VSS nmos_lvt nfin=16    ; band 4 switch, 16 LSB units
Nr4aP xs4P VHIG xr4P VSS nmos_rvt nfin=16  ; band 4 stack
Nr4bP xr4P VHIG VSS VSS nmos_rvt nfin=16    ; band 4 stack
Ns3P OUTP BAND3 xs3P VSS nmos_lvt nfin=8     ; band 3 switch, 8 LSB units
Nr3aP xs3P VHIG xr3P VSS nmos_rvt nfin=8   ; band 3 stack
Nr3bP xr3P VHIG VSS VSS nmos_rvt nfin=8     ; band 3 stack
Ns2P OUTP BAND2 xs2P VSS nmos_lvt nfin=4     ; band 2 switch, 4 LSB units
Nr2aP xs2P VHIG xr2P VSS nmos_rvt nfin=4   ; band 2 stack
Nr2bP xr2P VHIG VSS VSS nmos_rvt nfin=4     ; band 2 stack
Ns1P OUTP BAND1 xs1P VSS nmos_lvt nfin=2     ; band 1 switch, 2 LSB units
Nr1aP xs1P VHIG xr1P VSS nmos_rvt nfin=2   ; band 1 stack
Nr1bP xr1P VHIG VSS VSS nmos_rvt nfin=2     ; band 1 stack
Ns0P OUTP BAND0 xs0P VSS nmos_lvt nfin=1     ; band 0 switch, 1 LSB unit
Nr0aP xs0P VHIG xr0P VSS nmos_rvt nfin=1   ; band 0 stack
Nr0bP xr0P VHIG VSS VSS nmos_rvt nfin=1     ; band 0 stack
CLP OUTP VSS {49f*cscale}                 ; node capacitor: 4 GHz near the budget current (about 0.45 mA a cell)
* ---- load, OUTN ----
NdN OUTN OUTN VSS VSS nmos_slvt nfin=6          ; diode: conducts in the upper half of the swing, straightens the stacks' compressive curve
Nu1N OUTN VHIG xu1N VSS nmos_lvt nfin=7       ; VCTRL stack, upper: deep triode at VHIG
Nu2N xu1N VHIG xu2N VSS nmos_lvt nfin=7     ; VCTRL stack, upper: with Nu1 limits the stack so Kvco is about 2 GHz/V
NvcN xu2N VCTRL VSS VSS nmos_slvt nfin=3      ; VCTRL stack, bottom: slvt so it conducts from VLO = 0.21 V; 3 fins set the window's +-7 %
Nf1N OUTN VHIG xf1N VSS nmos_lvt nfin=8       ; base stack, 8 LSB units (with the VCTRL stack and diode about 16)
Nf2N xf1N VHIG xf2N VSS nmos_rvt nfin=8     ; base stack
Nf3N xf2N VHIG VSS VSS nmos_rvt nfin=8        ; base stack
Ns4N OUTN BAND4 xs4N VSS nmos_lvt nfin=16    ; band 4 switch, 16 LSB units
Nr4aN xs4N VHIG xr4N VSS nmos_rvt nfin=16  ; band 4 stack
Nr4bN xr4N VHIG VSS VSS nmos_rvt nfin=16    ; band 4 stack
Ns3N OUTN BAND3 xs3N VSS nmos_lvt nfin=8     ; band 3 switch, 8 LSB units
Nr3aN xs3N VHIG xr3N VSS nmos_rvt nfin=8   ; band 3 stack
Nr3bN xr3N VHIG VSS VSS nmos_rvt nfin=8     ; band 3 stack
Ns2N OUTN BAND2 xs2N VSS nmos_lvt nfin=4     ; band 2 switch, 4 LSB units
Nr2aN xs2N VHIG xr2N VSS nmos_rvt nfin=4   ; band 2 stack
Nr2bN xr2N VHIG VSS VSS nmos_rvt nfin=4     ; band 2 stack
Ns1N OUTN BAND1 xs1N VSS nmos_lvt nfin=2     ; band 1 switch, 2 LSB units
Nr1aN xs1N VHIG xr1N VSS nmos_rvt nfin=2   ; band 1 stack
Nr1bN xr1N VHIG VSS VSS nmos_rvt nfin=2     ; band 1 stack
Ns0N OUTN BAND0 xs0N VSS nmos_lvt nfin=1     ; band 0 switch, 1 LSB unit
Nr0aN xs0N VHIG xr0N VSS nmos_rvt nfin=1   ; band 0 stack
Nr0bN xr0N VHIG VSS VSS nmos_rvt nfin=1     ; band 0 stack
CLN OUTN VSS {49f*cscale}                 ; node capacitor: 4 GHz near the budget current (about 0.45 mA a cell)
* ---- wire loads (cell about 3 um x 2 um; outputs run to the next cell and a tap) ----
C_w_OUTP OUTP 0 {1.0f*wscale}
C_w_OUTN OUTN 0 {1.0f*wscale}
C_w_INP INP 0 {0.2f*wscale}
C_w_INN INN 0 {0.2f*wscale}
C_w_T T 0 {0.5f*wscale}
C_w_VCTRL VCTRL 0 {0.3f*wscale}
C_w_VHIG VHIG 0 {0.3f*wscale}
C_w_VBP VBP 0 {0.2f*wscale}
C_w_BAND4 BAND4 0 {0.15f*wscale}
C_w_BAND3 BAND3 0 {0.15f*wscale}
C_w_BAND2 BAND2 0 {0.15f*wscale}
C_w_BAND1 BAND1 0 {0.15f*wscale}
C_w_BAND0 BAND0 0 {0.15f*wscale}
C_w_xu1P xu1P 0 {0.15f*wscale}
C_w_xu2P xu2P 0 {0.15f*wscale}
C_w_xf1P xf1P 0 {0.15f*wscale}
C_w_xf2P xf2P 0 {0.15f*wscale}
C_w_xs4P xs4P 0 {0.15f*wscale}
C_w_xr4P xr4P 0 {0.15f*wscale}
C_w_xs3P xs3P 0 {0.15f*wscale}
C_w_xr3P xr3P 0 {0.15f*wscale}
C_w_xs2P xs2P 0 {0.15f*wscale}
C_w_xr2P xr2P 0 {0.15f*wscale}
C_w_xs1P xs1P 0 {0.15f*wscale}
C_w_xr1P xr1P 0 {0.15f*wscale}
C_w_xs0P xs0P 0 {0.15f*wscale}
C_w_xr0P xr0P 0 {0.15f*wscale}
C_w_xu1N xu1N 0 {0.15f*wscale}
C_w_xu2N xu2N 0 {0.15f*wscale}
C_w_xf1N xf1N 0 {0.15f*wscale}
C_w_xf2N xf2N 0 {0.15f*wscale}
C_w_xs4N xs4N 0 {0.15f*wscale}
C_w_xr4N xr4N 0 {0.15f*wscale}
C_w_xs3N xs3N 0 {0.15f*wscale}
C_w_xr3N xr3N 0 {0.15f*wscale}
C_w_xs2N xs2N 0 {0.15f*wscale}
C_w_xr2N xr2N 0 {0.15f*wscale}
C_w_xs1N xs1N 0 {0.15f*wscale}
C_w_xr1N xr1N 0 {0.15f*wscale}
C_w_xs0N xs0N 0 {0.15f*wscale}
C_w_xr0N xr0N 0 {0.15f*wscale}
.ends ring_cell
