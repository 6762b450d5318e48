* sscp: pulsed transconductor pump, 5 binary slices, offset null and calibration input
* Ports: VSP VSN PEN SSEN PCAL PSGN PCODE4..0 ONULL7..0 VCTRL VBN VDD VSS
*   VSP VSN: held sampler voltages, common mode 0.12-0.2 V, differential to +-0.3 V (gates only).
*   PEN SSEN: output onto VCTRL only while both are high (PEN: one ring period a reference cycle).
*   PCAL PSGN: PCAL=1 takes the pair's inputs from a VDD ladder, +VDD/7 (PSGN=1) or -VDD/7 about 0.2 VDD.
*   PCODE4..0: gain code, binary. ONULL7..0: input-referred offset null, offset binary (128 = none).
*   VCTRL: filter node, 0.15-0.55 V. VBN: bias's NMOS reference gate (2 uA in nfin=2 at tt).
* Sign: VSP > VSN sources current into VCTRL.
* Pair: lvt PMOS, split tails (7.6 uA at tt), Rg between the sources; linear to about +-0.3 V.
*   Output 4/3 x (I(M2) - I(M1)) at code 16, code/16 of that at other codes.
* Null: each source node carries a binary resistor DAC switched between the rails, 255 units of
*   Ru/2^i plus fixed units that set its Thevenin level near the sources' (0.63 VDD at code 128).
*   Code c moves S2's Thevenin current up and S1's down by VDD/Ru a code, so the input-referred
*   step is 2 VDD / (Ru x G), G the sources' total conductance (2/Rg, the DAC's, the tails'):
*   a ratio of resistors times VDD, whatever gm. VDD/294 at tt.
* Mirrors: two-device stacks (drain side 2x wider: shields the ratio device from DIBL) over a
*   source resistor (53 mV at 7.6 uA); the up path is D2 -> N3 -> P3 -> up slices, the down path
*   D1 -> down slices. Slice i has 2^i ratio fins against the diodes' 12.
* Output switches steer each slice to VCTRL or to the dump DMP; bias, pair and mirrors never switch.
.subckt sscp VSP VSN PEN SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 ONULL7 ONULL6 ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 VCTRL VBN VDD VSS
* --- tail bias: VBN's PTAT copy plus a resistor-set part into a degenerated PMOS diode ---
Nbn PB VBN VSS VSS nmos_lvt nfin=2 $ 2 uA at tt: a copy of bias's diode
Rrf VDD NR {80k*rscale} $ resistor-set part, (VDD - Vgs)/R: holds the tails up at cold
Nrf NR NR VSS VSS nmos_slvt nfin=2 $ diode of the resistor reference
Nbr PB NR VSS VSS nmos_slvt nfin=2 $ copy into PB
Npb PB PB PBR VDD pmos_lvt nfin=4 $ diode, 7.6 uA at tt
Rpb VDD PBR {6k*rscale} $ 46 mV: tails copy through resistors
* --- tails: 7.6 uA a side at tt, degenerated (mismatch) ---
Nt1 S1 PB T1R VDD pmos_lvt nfin=4 $ tail of M1
Rt1 VDD T1R {6k*rscale} $ 46 mV degeneration
Nt2 S2 PB T2R VDD pmos_lvt nfin=4 $ tail of M2
Rt2 VDD T2R {6k*rscale} $ matched to Rt1
* --- degenerated pair ---
Nm1 D1 G1 S1 VDD pmos_lvt nfin=4 $ lvt: keeps S above the diodes at low input
Nm2 D2 G2 S2 VDD pmos_lvt nfin=4 $ matched to Nm1
Rg S1 S2 {235k*rscale} $ sets the gain with the DAC's conductance
* --- calibration input: VDD ladder, LP - LN = VDD/7 about 0.2 VDD ---
Rla VDD LP {510k*rscale} $ 51 of 70 units: LP = 19/70 VDD
Rlb LP LN {100k*rscale} $ 10 of 70 units: VDD/7
Rlc LN VSS {90k*rscale} $ 9 of 70 units: LN = 9/70 VDD
* input select: NMOS passes (gates at VDD over 0-0.34 V), rvt for low leakage when off
Nx1 LP PSGN A1 VSS nmos_rvt nfin=1 $ A1 = LP when PSGN=1
Nx2 LN PSGNB A1 VSS nmos_rvt nfin=1 $ A1 = LN when PSGN=0
Nx3 LN PSGN A2 VSS nmos_rvt nfin=1 $ A2 = LN when PSGN=1
Nx4 LP PSGNB A2 VSS nmos_rvt nfin=1 $ A2 = LP when PSGN=0
Nx5 VSP PCALB G1 VSS nmos_rvt nfin=1 $ VSP to M1 when PCAL=0
Nx6 A1 PCAL G1 VSS nmos_rvt nfin=1 $ ladder to M1 when PCAL=1
Nx7 VSN PCALB G2 VSS nmos_rvt nfin=1 $ VSN to M2 when PCAL=0
Nx8 A2 PCAL G2 VSS nmos_rvt nfin=1 $ ladder to M2 when PCAL=1
Ncan PCALB PCAL VSS VSS nmos_lvt nfin=1 $ static select
Ncap PCALB PCAL VDD VDD pmos_lvt nfin=1 $ static select pull-up
Ncsn PSGNB PSGN VSS VSS nmos_lvt nfin=1 $ static select
Ncsp PSGNB PSGN VDD VDD pmos_lvt nfin=1 $ static select pull-up
* --- offset null: per bit two rail drivers, NB (not ONULLi) into S1's resistor, BB into S2's ---
* resistors Ru/2^i, Ru = 20M; drivers sized so each switch is under 1 % of its resistor
No0n NB0 ONULL0 VSS VSS nmos_lvt nfin=1 $ bit 0 driver
No0p NB0 ONULL0 VDD VDD pmos_lvt nfin=1 $ bit 0 driver pull-up
Nq0n BB0 NB0 VSS VSS nmos_lvt nfin=1 $ bit 0 driver
Nq0p BB0 NB0 VDD VDD pmos_lvt nfin=1 $ bit 0 driver pull-up
Rn10 NB0 S1 {20meg*rscale} $ weight 1
Rn20 BB0 S2 {20meg*rscale} $ weight 1
No1n NB1 ONULL1 VSS VSS nmos_lvt nfin=1 $ bit 1 driver
No1p NB1 ONULL1 VDD VDD pmos_lvt nfin=1 $ bit 1 driver pull-up
Nq1n BB1 NB1 VSS VSS nmos_lvt nfin=1 $ bit 1 driver
Nq1p BB1 NB1 VDD VDD pmos_lvt nfin=1 $ bit 1 driver pull-up
Rn11 NB1 S1 {10meg*rscale} $ weight 2
Rn21 BB1 S2 {10meg*rscale} $ weight 2
No2n NB2 ONULL2 VSS VSS nmos_lvt nfin=1 $ bit 2 driver
No2p NB2 ONULL2 VDD VDD pmos_lvt nfin=1 $ bit 2 driver pull-up
Nq2n BB2 NB2 VSS VSS nmos_lvt nfin=1 $ bit 2 driver
Nq2p BB2 NB2 VDD VDD pmos_lvt nfin=1 $ bit 2 driver pull-up
Rn12 NB2 S1 {5meg*rscale} $ weight 4
Rn22 BB2 S2 {5meg*rscale} $ weight 4
No3n NB3 ONULL3 VSS VSS nmos_lvt nfin=1 $ bit 3 driver
No3p NB3 ONULL3 VDD VDD pmos_lvt nfin=1 $ bit 3 driver pull-up
Nq3n BB3 NB3 VSS VSS nmos_lvt nfin=1 $ bit 3 driver
Nq3p BB3 NB3 VDD VDD pmos_lvt nfin=1 $ bit 3 driver pull-up
Rn13 NB3 S1 {2.5meg*rscale} $ weight 8
Rn23 BB3 S2 {2.5meg*rscale} $ weight 8
No4n NB4 ONULL4 VSS VSS nmos_lvt nfin=1 $ bit 4 driver
No4p NB4 ONULL4 VDD VDD pmos_lvt nfin=1 $ bit 4 driver pull-up
Nq4n BB4 NB4 VSS VSS nmos_lvt nfin=1 $ bit 4 driver
Nq4p BB4 NB4 VDD VDD pmos_lvt nfin=1 $ bit 4 driver pull-up
Rn14 NB4 S1 {1.25meg*rscale} $ weight 16
Rn24 BB4 S2 {1.25meg*rscale} $ weight 16
No5n NB5 ONULL5 VSS VSS nmos_lvt nfin=2 $ bit 5 driver
No5p NB5 ONULL5 VDD VDD pmos_lvt nfin=2 $ bit 5 driver pull-up
Nq5n BB5 NB5 VSS VSS nmos_lvt nfin=2 $ bit 5 driver
Nq5p BB5 NB5 VDD VDD pmos_lvt nfin=2 $ bit 5 driver pull-up
Rn15 NB5 S1 {625k*rscale} $ weight 32
Rn25 BB5 S2 {625k*rscale} $ weight 32
No6n NB6 ONULL6 VSS VSS nmos_lvt nfin=4 $ bit 6 driver
No6p NB6 ONULL6 VDD VDD pmos_lvt nfin=4 $ bit 6 driver pull-up
Nq6n BB6 NB6 VSS VSS nmos_lvt nfin=4 $ bit 6 driver
Nq6p BB6 NB6 VDD VDD pmos_lvt nfin=4 $ bit 6 driver pull-up
Rn16 NB6 S1 {312.5k*rscale} $ weight 64
Rn26 BB6 S2 {312.5k*rscale} $ weight 64
No7n NB7 ONULL7 VSS VSS nmos_lvt nfin=8 $ bit 7 driver
No7p NB7 ONULL7 VDD VDD pmos_lvt nfin=8 $ bit 7 driver pull-up
Nq7n BB7 NB7 VSS VSS nmos_lvt nfin=8 $ bit 7 driver
Nq7p BB7 NB7 VDD VDD pmos_lvt nfin=8 $ bit 7 driver pull-up
Rn17 NB7 S1 {156.25k*rscale} $ weight 128
Rn27 BB7 S2 {156.25k*rscale} $ weight 128
Rn1f VDD S1 {20meg*rscale} $ fixed unit: 128 is none
Rh1 VDD S1 {222.222k*rscale} $ fixed units: the DAC's level at the sources'
Rh2 VDD S2 {222.222k*rscale} $ matched to Rh1
Rn2f S2 VSS {20meg*rscale} $ fixed unit: 128 is none
* --- mirrors: 0.63 uA a fin, 53 mV of degeneration ---
Nd1a D1 D1 Nd1M VSS nmos_slvt nfin=24 $ down-path diode, drain side
Nd1b Nd1M D1 D1R VSS nmos_slvt nfin=12 $ sets the ratio
Rd1 D1R VSS {7k*rscale} $ degeneration
Nd2a D2 D2 Nd2M VSS nmos_slvt nfin=24 $ up-path diode, drain side
Nd2b Nd2M D2 D2R VSS nmos_slvt nfin=12 $ sets the ratio
Rd2 D2R VSS {7k*rscale} $ degeneration
Nn3a PG D2 Nn3M VSS nmos_slvt nfin=24 $ copy of I(M2), drain side
Nn3b Nn3M D2 N3R VSS nmos_slvt nfin=12 $ sets the ratio
Rn3 N3R VSS {7k*rscale} $ degeneration
Np3a PG PG Np3M VDD pmos_slvt nfin=24 $ up-path PMOS diode, drain side
Np3b Np3M PG P3R VDD pmos_slvt nfin=12 $ sets the ratio
Rp3 VDD P3R {8k*rscale} $ degeneration
* --- slices: weight 4/3 x 2^i/16, 2^i fins over 7k x 12/2^i ---
Nus0a U0 PG Nus0M VDD pmos_slvt nfin=2 $ up source, weight 1, drain side
Nus0b Nus0M PG U0R VDD pmos_slvt nfin=1 $ sets the ratio
Rus0 VDD U0R {96k*rscale} $ degeneration
Nuo0 U0 ONB0 VCTRL VDD pmos_lvt nfin=1 $ up to VCTRL when on
Nud0 U0 ON0 DMP VDD pmos_lvt nfin=1 $ up to dump when off
Nds0a W0 D1 Nds0M VSS nmos_slvt nfin=2 $ down sink, weight 1, drain side
Nds0b Nds0M D1 W0R VSS nmos_slvt nfin=1 $ sets the ratio
Rds0 W0R VSS {84k*rscale} $ degeneration
Ndo0 W0 ON0 VCTRL VSS nmos_lvt nfin=1 $ down from VCTRL when on
Ndd0 W0 ONB0 DMP VSS nmos_lvt nfin=1 $ down from dump when off
Ng0a ONB0 PCODE0 Xg0 VSS nmos_lvt nfin=1 $ slice gate, minimum size
Ng0b Xg0 EN VSS VSS nmos_lvt nfin=1 $ slice gate stack
Ng0c ONB0 PCODE0 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Ng0d ONB0 EN VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nh0n ON0 ONB0 VSS VSS nmos_lvt nfin=1 $ slice gate
Nh0p ON0 ONB0 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nus1a U1 PG Nus1M VDD pmos_slvt nfin=4 $ up source, weight 2, drain side
Nus1b Nus1M PG U1R VDD pmos_slvt nfin=2 $ sets the ratio
Rus1 VDD U1R {48k*rscale} $ degeneration
Nuo1 U1 ONB1 VCTRL VDD pmos_lvt nfin=1 $ up to VCTRL when on
Nud1 U1 ON1 DMP VDD pmos_lvt nfin=1 $ up to dump when off
Nds1a W1 D1 Nds1M VSS nmos_slvt nfin=4 $ down sink, weight 2, drain side
Nds1b Nds1M D1 W1R VSS nmos_slvt nfin=2 $ sets the ratio
Rds1 W1R VSS {42k*rscale} $ degeneration
Ndo1 W1 ON1 VCTRL VSS nmos_lvt nfin=1 $ down from VCTRL when on
Ndd1 W1 ONB1 DMP VSS nmos_lvt nfin=1 $ down from dump when off
Ng1a ONB1 PCODE1 Xg1 VSS nmos_lvt nfin=1 $ slice gate, minimum size
Ng1b Xg1 EN VSS VSS nmos_lvt nfin=1 $ slice gate stack
Ng1c ONB1 PCODE1 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Ng1d ONB1 EN VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nh1n ON1 ONB1 VSS VSS nmos_lvt nfin=1 $ slice gate
Nh1p ON1 ONB1 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nus2a U2 PG Nus2M VDD pmos_slvt nfin=8 $ up source, weight 4, drain side
Nus2b Nus2M PG U2R VDD pmos_slvt nfin=4 $ sets the ratio
Rus2 VDD U2R {24k*rscale} $ degeneration
Nuo2 U2 ONB2 VCTRL VDD pmos_lvt nfin=1 $ up to VCTRL when on
Nud2 U2 ON2 DMP VDD pmos_lvt nfin=1 $ up to dump when off
Nds2a W2 D1 Nds2M VSS nmos_slvt nfin=8 $ down sink, weight 4, drain side
Nds2b Nds2M D1 W2R VSS nmos_slvt nfin=4 $ sets the ratio
Rds2 W2R VSS {21k*rscale} $ degeneration
Ndo2 W2 ON2 VCTRL VSS nmos_lvt nfin=1 $ down from VCTRL when on
Ndd2 W2 ONB2 DMP VSS nmos_lvt nfin=1 $ down from dump when off
Ng2a ONB2 PCODE2 Xg2 VSS nmos_lvt nfin=1 $ slice gate, minimum size
Ng2b Xg2 EN VSS VSS nmos_lvt nfin=1 $ slice gate stack
Ng2c ONB2 PCODE2 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Ng2d ONB2 EN VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nh2n ON2 ONB2 VSS VSS nmos_lvt nfin=1 $ slice gate
Nh2p ON2 ONB2 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nus3a U3 PG Nus3M VDD pmos_slvt nfin=16 $ up source, weight 8, drain side
Nus3b Nus3M PG U3R VDD pmos_slvt nfin=8 $ sets the ratio
Rus3 VDD U3R {12k*rscale} $ degeneration
Nuo3 U3 ONB3 VCTRL VDD pmos_lvt nfin=1 $ up to VCTRL when on
Nud3 U3 ON3 DMP VDD pmos_lvt nfin=1 $ up to dump when off
Nds3a W3 D1 Nds3M VSS nmos_slvt nfin=16 $ down sink, weight 8, drain side
Nds3b Nds3M D1 W3R VSS nmos_slvt nfin=8 $ sets the ratio
Rds3 W3R VSS {10.5k*rscale} $ degeneration
Ndo3 W3 ON3 VCTRL VSS nmos_lvt nfin=1 $ down from VCTRL when on
Ndd3 W3 ONB3 DMP VSS nmos_lvt nfin=1 $ down from dump when off
Ng3a ONB3 PCODE3 Xg3 VSS nmos_lvt nfin=1 $ slice gate, minimum size
Ng3b Xg3 EN VSS VSS nmos_lvt nfin=1 $ slice gate stack
Ng3c ONB3 PCODE3 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Ng3d ONB3 EN VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nh3n ON3 ONB3 VSS VSS nmos_lvt nfin=1 $ slice gate
Nh3p ON3 ONB3 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nus4a U4 PG Nus4M VDD pmos_slvt nfin=32 $ up source, weight 16, drain side
Nus4b Nus4M PG U4R VDD pmos_slvt nfin=16 $ sets the ratio
Rus4 VDD U4R {6k*rscale} $ degeneration
Nuo4 U4 ONB4 VCTRL VDD pmos_lvt nfin=2 $ up to VCTRL when on; 2 fins: headroom at ss_hot
Nud4 U4 ON4 DMP VDD pmos_lvt nfin=2 $ up to dump when off
Nds4a W4 D1 Nds4M VSS nmos_slvt nfin=32 $ down sink, weight 16, drain side
Nds4b Nds4M D1 W4R VSS nmos_slvt nfin=16 $ sets the ratio
Rds4 W4R VSS {5.25k*rscale} $ degeneration
Ndo4 W4 ON4 VCTRL VSS nmos_lvt nfin=2 $ down from VCTRL when on; 2 fins: headroom at ss_hot
Ndd4 W4 ONB4 DMP VSS nmos_lvt nfin=2 $ down from dump when off
Ng4a ONB4 PCODE4 Xg4 VSS nmos_lvt nfin=1 $ slice gate, minimum size
Ng4b Xg4 EN VSS VSS nmos_lvt nfin=1 $ slice gate stack
Ng4c ONB4 PCODE4 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Ng4d ONB4 EN VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
Nh4n ON4 ONB4 VSS VSS nmos_lvt nfin=1 $ slice gate
Nh4p ON4 ONB4 VDD VDD pmos_lvt nfin=1 $ slice gate pull-up
* --- enable: EN = PEN and SSEN ---
Nea ENB PEN Xe VSS nmos_lvt nfin=1 $ enable, minimum size
Neb Xe SSEN VSS VSS nmos_lvt nfin=1 $ enable stack
Nec ENB PEN VDD VDD pmos_lvt nfin=1 $ enable pull-up
Ned ENB SSEN VDD VDD pmos_lvt nfin=1 $ enable pull-up
Nfn EN ENB VSS VSS nmos_lvt nfin=2 $ drives five NANDs
Nfp EN ENB VDD VDD pmos_lvt nfin=2 $ drives five NANDs pull-up
* --- dump: two diodes hold DMP near mid-rail and take the slices' difference ---
Nmn DMP DMP VSS VSS nmos_lvt nfin=2 $ dump diode to VSS
Nmp DMP DMP VDD VDD pmos_lvt nfin=2 $ dump diode to VDD
* --- wire loads ---
C_w_PB PB 0 {0.15f*wscale}
C_w_VBN VBN 0 {0.5f*wscale}
C_w_NR NR 0 {0.15f*wscale}
C_w_PBR PBR 0 {0.15f*wscale}
C_w_S1 S1 0 {0.3f*wscale}
C_w_T1R T1R 0 {0.15f*wscale}
C_w_S2 S2 0 {0.3f*wscale}
C_w_T2R T2R 0 {0.15f*wscale}
C_w_D1 D1 0 {0.5f*wscale}
C_w_G1 G1 0 {0.2f*wscale}
C_w_D2 D2 0 {0.3f*wscale}
C_w_G2 G2 0 {0.2f*wscale}
C_w_LP LP 0 {0.15f*wscale}
C_w_LN LN 0 {0.15f*wscale}
C_w_PSGN PSGN 0 {0.15f*wscale}
C_w_A1 A1 0 {0.15f*wscale}
C_w_PSGNB PSGNB 0 {0.15f*wscale}
C_w_A2 A2 0 {0.15f*wscale}
C_w_VSP VSP 0 {0.5f*wscale}
C_w_PCALB PCALB 0 {0.15f*wscale}
C_w_PCAL PCAL 0 {0.15f*wscale}
C_w_VSN VSN 0 {0.5f*wscale}
C_w_NB0 NB0 0 {0.15f*wscale}
C_w_ONULL0 ONULL0 0 {0.15f*wscale}
C_w_BB0 BB0 0 {0.15f*wscale}
C_w_NB1 NB1 0 {0.15f*wscale}
C_w_ONULL1 ONULL1 0 {0.15f*wscale}
C_w_BB1 BB1 0 {0.15f*wscale}
C_w_NB2 NB2 0 {0.15f*wscale}
C_w_ONULL2 ONULL2 0 {0.15f*wscale}
C_w_BB2 BB2 0 {0.15f*wscale}
C_w_NB3 NB3 0 {0.15f*wscale}
C_w_ONULL3 ONULL3 0 {0.15f*wscale}
C_w_BB3 BB3 0 {0.15f*wscale}
C_w_NB4 NB4 0 {0.15f*wscale}
C_w_ONULL4 ONULL4 0 {0.15f*wscale}
C_w_BB4 BB4 0 {0.15f*wscale}
C_w_NB5 NB5 0 {0.15f*wscale}
C_w_ONULL5 ONULL5 0 {0.15f*wscale}
C_w_BB5 BB5 0 {0.15f*wscale}
C_w_NB6 NB6 0 {0.15f*wscale}
C_w_ONULL6 ONULL6 0 {0.15f*wscale}
C_w_BB6 BB6 0 {0.15f*wscale}
C_w_NB7 NB7 0 {0.15f*wscale}
C_w_ONULL7 ONULL7 0 {0.15f*wscale}
C_w_BB7 BB7 0 {0.15f*wscale}
C_w_Nd1M Nd1M 0 {0.15f*wscale}
C_w_D1R D1R 0 {0.15f*wscale}
C_w_Nd2M Nd2M 0 {0.15f*wscale}
C_w_D2R D2R 0 {0.15f*wscale}
C_w_PG PG 0 {0.5f*wscale}
C_w_Nn3M Nn3M 0 {0.15f*wscale}
C_w_N3R N3R 0 {0.15f*wscale}
C_w_Np3M Np3M 0 {0.15f*wscale}
C_w_P3R P3R 0 {0.15f*wscale}
C_w_U0 U0 0 {0.15f*wscale}
C_w_Nus0M Nus0M 0 {0.15f*wscale}
C_w_U0R U0R 0 {0.15f*wscale}
C_w_ONB0 ONB0 0 {0.15f*wscale}
C_w_VCTRL VCTRL 0 {1.0f*wscale}
C_w_ON0 ON0 0 {0.15f*wscale}
C_w_DMP DMP 0 {0.5f*wscale}
C_w_W0 W0 0 {0.15f*wscale}
C_w_Nds0M Nds0M 0 {0.15f*wscale}
C_w_W0R W0R 0 {0.15f*wscale}
C_w_PCODE0 PCODE0 0 {0.15f*wscale}
C_w_Xg0 Xg0 0 {0.15f*wscale}
C_w_EN EN 0 {0.5f*wscale}
C_w_U1 U1 0 {0.15f*wscale}
C_w_Nus1M Nus1M 0 {0.15f*wscale}
C_w_U1R U1R 0 {0.15f*wscale}
C_w_ONB1 ONB1 0 {0.15f*wscale}
C_w_ON1 ON1 0 {0.15f*wscale}
C_w_W1 W1 0 {0.15f*wscale}
C_w_Nds1M Nds1M 0 {0.15f*wscale}
C_w_W1R W1R 0 {0.15f*wscale}
C_w_PCODE1 PCODE1 0 {0.15f*wscale}
C_w_Xg1 Xg1 0 {0.15f*wscale}
C_w_U2 U2 0 {0.15f*wscale}
C_w_Nus2M Nus2M 0 {0.15f*wscale}
C_w_U2R U2R 0 {0.15f*wscale}
C_w_ONB2 ONB2 0 {0.15f*wscale}
C_w_ON2 ON2 0 {0.15f*wscale}
C_w_W2 W2 0 {0.15f*wscale}
C_w_Nds2M Nds2M 0 {0.15f*wscale}
C_w_W2R W2R 0 {0.15f*wscale}
C_w_PCODE2 PCODE2 0 {0.15f*wscale}
C_w_Xg2 Xg2 0 {0.15f*wscale}
C_w_U3 U3 0 {0.15f*wscale}
C_w_Nus3M Nus3M 0 {0.15f*wscale}
C_w_U3R U3R 0 {0.15f*wscale}
C_w_ONB3 ONB3 0 {0.15f*wscale}
C_w_ON3 ON3 0 {0.15f*wscale}
C_w_W3 W3 0 {0.15f*wscale}
C_w_Nds3M Nds3M 0 {0.15f*wscale}
C_w_W3R W3R 0 {0.15f*wscale}
C_w_PCODE3 PCODE3 0 {0.15f*wscale}
C_w_Xg3 Xg3 0 {0.15f*wscale}
C_w_U4 U4 0 {0.15f*wscale}
C_w_Nus4M Nus4M 0 {0.15f*wscale}
C_w_U4R U4R 0 {0.15f*wscale}
C_w_ONB4 ONB4 0 {0.15f*wscale}
C_w_ON4 ON4 0 {0.15f*wscale}
C_w_W4 W4 0 {0.15f*wscale}
C_w_Nds4M Nds4M 0 {0.15f*wscale}
C_w_W4R W4R 0 {0.15f*wscale}
C_w_PCODE4 PCODE4 0 {0.15f*wscale}
C_w_Xg4 Xg4 0 {0.15f*wscale}
C_w_ENB ENB 0 {0.15f*wscale}
C_w_PEN PEN 0 {0.5f*wscale}
C_w_Xe Xe 0 {0.15f*wscale}
C_w_SSEN SSEN 0 {0.15f*wscale}
.ends sscp
