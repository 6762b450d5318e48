* sscp: sub-sampling transconductor pump, 5-bit binary output, resistor-set gain
* Ports: VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCTRL VBN VDD VSS
*   VSP VSN: held sampler voltages, common mode 0.15-0.25 V, differential to +-0.3 V (gates only).
*   PEN SSEN PCODE4..0: logic 0/VDD. VCTRL: filter node, 0.15-0.55 V.
*   VBN: bias's NMOS reference gate (2 uA in nfin=2 at tt); the pump's tails are mirrored from it.
* Sign: VSP > VSN sources current into VCTRL (charges the filter up).
* Input stage: PMOS pair (the input common mode is low) with split tails and one resistor Rg
*   between the sources: Ir = Vd/(Rg + 2/gm), 2 Ir = I(M2) - I(M1). gm.Rg is about 10, so the
*   transconductance is about 2/Rg and tracks the filter's R (same rscale).
* Output: I(M2) mirrored up (D2 -> N3 -> P3 -> up slices), I(M1) mirrored down (D1 -> down
*   slices); slice i has 2^i fins against 40-fin diodes: Iout = (code/40) x 2 Ir.
*   Mirror and tail devices are two-device stacks (the field's doubled length) with the drain-side
*   device 4x wider (a self-cascode in weak inversion): output resistance, so the copies hold
*   their ratio from VCTRL = 0.15 to 0.55 V and over VDD, and the tails do not add to 2/Rg.
* PEN low or SSEN low: every slice's up and down currents are steered to a dump node held near
*   mid-rail; the input stage and mirrors stay biased, so nothing recovers when PEN returns.
*   Off switches are rvt with gates 0.15 V or more beyond their channel (leak << 0.5 nA at 105 C).
.subckt sscp VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCTRL VBN VDD VSS
* --- tail bias from VBN: 2 uA into a PMOS diode, 1 uA to each side ---
Nbn PB VBN VSS VSS nmos_lvt nfin=2     $ copy of bias's nfin=2 reference diode: 2 uA
Npba PB PB PBM VDD pmos_lvt nfin=16 $ PMOS diode, stacked like the tails
Npbb PBM PB VDD VDD pmos_lvt nfin=4 $ source-side device: sets the ratio; drain-side one is 4x wider
* tails: stacked, because a tail's output conductance adds straight to the pair's 2/Rg
* (the side whose source rises loses tail current); one device gave +6% at ff_hot
Nt1a S1 PB T1M VDD pmos_lvt nfin=8 $ tail of M1: 1 uA
Nt1b T1M PB VDD VDD pmos_lvt nfin=2 $ source-side device: sets the ratio; drain-side one is 4x wider
Nt2a S2 PB T2M VDD pmos_lvt nfin=8 $ tail of M2: 1 uA
Nt2b T2M PB VDD VDD pmos_lvt nfin=2 $ source-side device: sets the ratio; drain-side one is 4x wider
* --- degenerated pair ---
Nm1 D1 VSP S1 VDD pmos_slvt nfin=2     $ slvt: source at VSP+0.17 V keeps the tails saturated
Nm2 D2 VSN S2 VDD pmos_slvt nfin=2     $ matched to Nm1
Rg S1 S2 {390k*rscale}               $ sets the gain: about 2/Rg, same rscale as the filter R
* --- mirrors ---
Nd1a D1 D1 D1M VSS nmos_lvt nfin=160 $ down-path diode: one LSB a fin
Nd1b D1M D1 VSS VSS nmos_lvt nfin=40 $ source-side device: sets the ratio; drain-side one is 4x wider
Nd2a D2 D2 D2M VSS nmos_lvt nfin=160 $ up-path diode
Nd2b D2M D2 VSS VSS nmos_lvt nfin=40 $ source-side device: sets the ratio; drain-side one is 4x wider
Nn3a PG D2 N3M VSS nmos_lvt nfin=152 $ copy of I(M2): 38 not 40 fins, as its drain sits at 0.5 V against the diode 0.2 V (DIBL)
Nn3b N3M D2 VSS VSS nmos_lvt nfin=38 $ source-side device: sets the ratio; drain-side one is 4x wider
Np3a PG PG P3M VDD pmos_lvt nfin=160 $ up-path PMOS diode: one LSB a fin
Np3b P3M PG VDD VDD pmos_lvt nfin=40 $ source-side device: sets the ratio; drain-side one is 4x wider
* slice 0: weight 1
Nus0a U0 PG U0M VDD pmos_lvt nfin=4 $ up source, 1 LSB
Nus0b U0M PG VDD VDD pmos_lvt nfin=1 $ source-side device: sets the ratio; drain-side one is 4x wider
Nuo0 U0 ONB0 VCTRL VDD pmos_rvt nfin=1 $ up to VCTRL when on; off at Vsg <= -0.15 V
Nud0 U0 ON0 DMP VDD pmos_rvt nfin=1 $ up to dump when off
Nds0a W0 D1 W0M VSS nmos_lvt nfin=4 $ down sink, 1 LSB
Nds0b W0M D1 VSS VSS nmos_lvt nfin=1 $ source-side device: sets the ratio; drain-side one is 4x wider
Ndo0 W0 ON0 VCTRL VSS nmos_rvt nfin=1 $ down from VCTRL when on; off at Vgs <= -0.15 V
Ndd0 W0 ONB0 DMP VSS nmos_rvt nfin=1 $ down from dump when off
Nga0 ONB0 PCODE0 XG0 VSS nmos_lvt nfin=1 $ NAND2(PCODE0, EN)
Ngb0 XG0 EN VSS VSS nmos_lvt nfin=1 $ NAND2 stack, minimum size: slices switch at 250 MHz
Ngc0 ONB0 PCODE0 VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngd0 ONB0 EN VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngi0 ON0 ONB0 VSS VSS nmos_lvt nfin=1 $ inverter: ON0
Ngj0 ON0 ONB0 VDD VDD pmos_lvt nfin=1 $ inverter pull-up, minimum size
* slice 1: weight 2
Nus1a U1 PG U1M VDD pmos_lvt nfin=8 $ up source, 2 LSB
Nus1b U1M PG VDD VDD pmos_lvt nfin=2 $ source-side device: sets the ratio; drain-side one is 4x wider
Nuo1 U1 ONB1 VCTRL VDD pmos_rvt nfin=1 $ up to VCTRL when on; off at Vsg <= -0.15 V
Nud1 U1 ON1 DMP VDD pmos_rvt nfin=1 $ up to dump when off
Nds1a W1 D1 W1M VSS nmos_lvt nfin=8 $ down sink, 2 LSB
Nds1b W1M D1 VSS VSS nmos_lvt nfin=2 $ source-side device: sets the ratio; drain-side one is 4x wider
Ndo1 W1 ON1 VCTRL VSS nmos_rvt nfin=1 $ down from VCTRL when on; off at Vgs <= -0.15 V
Ndd1 W1 ONB1 DMP VSS nmos_rvt nfin=1 $ down from dump when off
Nga1 ONB1 PCODE1 XG1 VSS nmos_lvt nfin=1 $ NAND2(PCODE1, EN)
Ngb1 XG1 EN VSS VSS nmos_lvt nfin=1 $ NAND2 stack, minimum size: slices switch at 250 MHz
Ngc1 ONB1 PCODE1 VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngd1 ONB1 EN VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngi1 ON1 ONB1 VSS VSS nmos_lvt nfin=1 $ inverter: ON1
Ngj1 ON1 ONB1 VDD VDD pmos_lvt nfin=1 $ inverter pull-up, minimum size
* slice 2: weight 4
Nus2a U2 PG U2M VDD pmos_lvt nfin=16 $ up source, 4 LSB
Nus2b U2M PG VDD VDD pmos_lvt nfin=4 $ source-side device: sets the ratio; drain-side one is 4x wider
Nuo2 U2 ONB2 VCTRL VDD pmos_rvt nfin=1 $ up to VCTRL when on; off at Vsg <= -0.15 V
Nud2 U2 ON2 DMP VDD pmos_rvt nfin=1 $ up to dump when off
Nds2a W2 D1 W2M VSS nmos_lvt nfin=16 $ down sink, 4 LSB
Nds2b W2M D1 VSS VSS nmos_lvt nfin=4 $ source-side device: sets the ratio; drain-side one is 4x wider
Ndo2 W2 ON2 VCTRL VSS nmos_rvt nfin=1 $ down from VCTRL when on; off at Vgs <= -0.15 V
Ndd2 W2 ONB2 DMP VSS nmos_rvt nfin=1 $ down from dump when off
Nga2 ONB2 PCODE2 XG2 VSS nmos_lvt nfin=1 $ NAND2(PCODE2, EN)
Ngb2 XG2 EN VSS VSS nmos_lvt nfin=1 $ NAND2 stack, minimum size: slices switch at 250 MHz
Ngc2 ONB2 PCODE2 VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngd2 ONB2 EN VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngi2 ON2 ONB2 VSS VSS nmos_lvt nfin=1 $ inverter: ON2
Ngj2 ON2 ONB2 VDD VDD pmos_lvt nfin=1 $ inverter pull-up, minimum size
* slice 3: weight 8
Nus3a U3 PG U3M VDD pmos_lvt nfin=32 $ up source, 8 LSB
Nus3b U3M PG VDD VDD pmos_lvt nfin=8 $ source-side device: sets the ratio; drain-side one is 4x wider
Nuo3 U3 ONB3 VCTRL VDD pmos_rvt nfin=1 $ up to VCTRL when on; off at Vsg <= -0.15 V
Nud3 U3 ON3 DMP VDD pmos_rvt nfin=1 $ up to dump when off
Nds3a W3 D1 W3M VSS nmos_lvt nfin=32 $ down sink, 8 LSB
Nds3b W3M D1 VSS VSS nmos_lvt nfin=8 $ source-side device: sets the ratio; drain-side one is 4x wider
Ndo3 W3 ON3 VCTRL VSS nmos_rvt nfin=1 $ down from VCTRL when on; off at Vgs <= -0.15 V
Ndd3 W3 ONB3 DMP VSS nmos_rvt nfin=1 $ down from dump when off
Nga3 ONB3 PCODE3 XG3 VSS nmos_lvt nfin=1 $ NAND2(PCODE3, EN)
Ngb3 XG3 EN VSS VSS nmos_lvt nfin=1 $ NAND2 stack, minimum size: slices switch at 250 MHz
Ngc3 ONB3 PCODE3 VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngd3 ONB3 EN VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngi3 ON3 ONB3 VSS VSS nmos_lvt nfin=1 $ inverter: ON3
Ngj3 ON3 ONB3 VDD VDD pmos_lvt nfin=1 $ inverter pull-up, minimum size
* slice 4: weight 16
Nus4a U4 PG U4M VDD pmos_lvt nfin=64 $ up source, 16 LSB
Nus4b U4M PG VDD VDD pmos_lvt nfin=16 $ source-side device: sets the ratio; drain-side one is 4x wider
Nuo4 U4 ONB4 VCTRL VDD pmos_rvt nfin=1 $ up to VCTRL when on; off at Vsg <= -0.15 V
Nud4 U4 ON4 DMP VDD pmos_rvt nfin=1 $ up to dump when off
Nds4a W4 D1 W4M VSS nmos_lvt nfin=64 $ down sink, 16 LSB
Nds4b W4M D1 VSS VSS nmos_lvt nfin=16 $ source-side device: sets the ratio; drain-side one is 4x wider
Ndo4 W4 ON4 VCTRL VSS nmos_rvt nfin=1 $ down from VCTRL when on; off at Vgs <= -0.15 V
Ndd4 W4 ONB4 DMP VSS nmos_rvt nfin=1 $ down from dump when off
Nga4 ONB4 PCODE4 XG4 VSS nmos_lvt nfin=1 $ NAND2(PCODE4, EN)
Ngb4 XG4 EN VSS VSS nmos_lvt nfin=1 $ NAND2 stack, minimum size: slices switch at 250 MHz
Ngc4 ONB4 PCODE4 VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngd4 ONB4 EN VDD VDD pmos_lvt nfin=1 $ NAND2 pull-up, minimum size
Ngi4 ON4 ONB4 VSS VSS nmos_lvt nfin=1 $ inverter: ON4
Ngj4 ON4 ONB4 VDD VDD pmos_lvt nfin=1 $ inverter pull-up, minimum size
* --- enable: EN = PEN and SSEN ---
Nea ENB PEN XE VSS nmos_lvt nfin=1      $ NAND2(PEN, SSEN), minimum size
Neb XE SSEN VSS VSS nmos_lvt nfin=1     $ NAND2 stack
Nec ENB PEN VDD VDD pmos_lvt nfin=1     $ NAND2 pull-up
Ned ENB SSEN VDD VDD pmos_lvt nfin=1    $ NAND2 pull-up
Nei EN ENB VSS VSS nmos_lvt nfin=2      $ drives five NAND inputs
Nej EN ENB VDD VDD pmos_lvt nfin=2      $ pull-up of the EN driver
* --- dump: up and down currents cancel to the signal part; 100k holds it near 0.5 VDD ---
Rdu VDD DMP {200k*rscale}               $ 2 x 200k: 1.75 uA
Rdd DMP VSS {200k*rscale}               $ lower half of the dump divider
Cdm DMP VSS {20f*cscale}                $ keeps the dump still while slices steer
* --- wire loads ---
C_w_PBM PBM 0 {0.15f*wscale}
C_w_T1M T1M 0 {0.15f*wscale}
C_w_T2M T2M 0 {0.15f*wscale}
C_w_D1M D1M 0 {0.15f*wscale}
C_w_D2M D2M 0 {0.15f*wscale}
C_w_N3M N3M 0 {0.15f*wscale}
C_w_P3M P3M 0 {0.15f*wscale}
C_w_U0M U0M 0 {0.15f*wscale}
C_w_W0M W0M 0 {0.15f*wscale}
C_w_PCODE0 PCODE0 0 {0.3f*wscale}
C_w_ONB0 ONB0 0 {0.2f*wscale}
C_w_ON0 ON0 0 {0.2f*wscale}
C_w_XG0 XG0 0 {0.15f*wscale}
C_w_U0 U0 0 {0.2f*wscale}
C_w_W0 W0 0 {0.2f*wscale}
C_w_U1M U1M 0 {0.15f*wscale}
C_w_W1M W1M 0 {0.15f*wscale}
C_w_PCODE1 PCODE1 0 {0.3f*wscale}
C_w_ONB1 ONB1 0 {0.2f*wscale}
C_w_ON1 ON1 0 {0.2f*wscale}
C_w_XG1 XG1 0 {0.15f*wscale}
C_w_U1 U1 0 {0.2f*wscale}
C_w_W1 W1 0 {0.2f*wscale}
C_w_U2M U2M 0 {0.15f*wscale}
C_w_W2M W2M 0 {0.15f*wscale}
C_w_PCODE2 PCODE2 0 {0.3f*wscale}
C_w_ONB2 ONB2 0 {0.2f*wscale}
C_w_ON2 ON2 0 {0.2f*wscale}
C_w_XG2 XG2 0 {0.15f*wscale}
C_w_U2 U2 0 {0.2f*wscale}
C_w_W2 W2 0 {0.2f*wscale}
C_w_U3M U3M 0 {0.15f*wscale}
C_w_W3M W3M 0 {0.15f*wscale}
C_w_PCODE3 PCODE3 0 {0.3f*wscale}
C_w_ONB3 ONB3 0 {0.2f*wscale}
C_w_ON3 ON3 0 {0.2f*wscale}
C_w_XG3 XG3 0 {0.15f*wscale}
C_w_U3 U3 0 {0.2f*wscale}
C_w_W3 W3 0 {0.2f*wscale}
C_w_U4M U4M 0 {0.15f*wscale}
C_w_W4M W4M 0 {0.15f*wscale}
C_w_PCODE4 PCODE4 0 {0.3f*wscale}
C_w_ONB4 ONB4 0 {0.2f*wscale}
C_w_ON4 ON4 0 {0.2f*wscale}
C_w_XG4 XG4 0 {0.15f*wscale}
C_w_U4 U4 0 {0.2f*wscale}
C_w_W4 W4 0 {0.2f*wscale}
C_w_VSP VSP 0 {0.5f*wscale}
C_w_VSN VSN 0 {0.5f*wscale}
C_w_PEN PEN 0 {0.5f*wscale}
C_w_SSEN SSEN 0 {0.3f*wscale}
C_w_VCTRL VCTRL 0 {1.0f*wscale}
C_w_VBN VBN 0 {0.5f*wscale}
C_w_PB PB 0 {0.3f*wscale}
C_w_S1 S1 0 {0.2f*wscale}
C_w_S2 S2 0 {0.2f*wscale}
C_w_D1 D1 0 {0.5f*wscale}
C_w_D2 D2 0 {0.3f*wscale}
C_w_PG PG 0 {0.5f*wscale}
C_w_DMP DMP 0 {0.5f*wscale}
C_w_ENB ENB 0 {0.15f*wscale}
C_w_EN EN 0 {0.5f*wscale}
C_w_XE XE 0 {0.15f*wscale}
.ends sscp

