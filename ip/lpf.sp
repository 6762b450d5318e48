* lpf: passive second-order loop filter with force and precharge paths
* Ports: VCTRL FRC1 FRC0 PRE VLO VMID VHI VDD VSS
*   VCTRL: filter node, 0.15-0.55 V. FRC1 FRC0 PRE: logic, 0/VDD.
*   VLO VMID VHI: taps of the bias ladder (source impedance about 10k: not stiff).
* Filter: R 10k in series with C1 30p (VCTRL to VSS), C2 0.3p (VCTRL to VSS).
* FRC[1:0] = 00 released, 01 VLO, 10 VHI, 11 VMID. While forced, a series transmission gate
* opens between R and C1's plate: C1 keeps its charge (the loop's state) and the tap only has to
* move VCTRL, C2 and the ring's gates (0.3 pF and a few fF), which settles through the ladder's 10k in
* 8 reference cycles. Driving C1 (30 pF) through 10k instead would take 5.3 x 300 ns (see
* docs/notes/pump.md). PRE (priority over FRC) closes the series gate, drives VCTRL from VMID and
* drives C1's plate from a switched 0.5 VDD divider of 2 x 1.5k (230 uA while PRE is high only),
* so C1 charges to VMID in about 0.2 us instead of 1.5 us through the ladder.
.subckt lpf VCTRL FRC1 FRC0 PRE VLO VMID VHI VDD VSS
* --- filter ---
R1 VCTRL RB {10k*rscale}    $ loop-filter zero resistor (architecture, loop budget)
C1 PLATE VSS {30p*cscale}      $ integrating capacitor
C2 VCTRL VSS {0.3p*cscale}  $ ripple pole
* series gate R-to-C1: on when released or PRE; 64 fins a side give about 0.1k, 1% of R
Nser RB CON PLATE VSS nmos_lvt nfin=64   $ low Ron at low VCTRL, off with Vgs <= -0.15 V when open
NPser RB CONB PLATE VDD pmos_lvt nfin=64  $ low Ron at high VCTRL; pair keeps Ron flat over 0.15-0.55 V
* --- force gates, tap to VCTRL: 8 fins a side, Ron about 1k, under the ladder's 8-10k ---
Nflo VLO SLO VCTRL VSS nmos_lvt nfin=8       $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPflo VLO SLOB VCTRL VDD pmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
Nfhi VHI SHI VCTRL VSS nmos_lvt nfin=8       $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPfhi VHI SHIB VCTRL VDD pmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
Nfmd VMID SMID VCTRL VSS nmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPfmd VMID SMIDB VCTRL VDD pmos_lvt nfin=8   $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
* --- precharge divider onto C1's plate (PRE only); rvt keeps its off leakage low at 105 C ---
NPpua PU PREB PUM VDD pmos_rvt nfin=24  $ Ron near the NMOS's at tt so the divider sits at 0.5 VDD
NPpub PUM PREB VDD VDD pmos_rvt nfin=24 $ stacked: off leak into C1 was 10 nA at ss_hot with one device
Rpu PU PLATE {1.5k*rscale}                 $ 1.5k + 1.5k (+ switches): tau about 1k x 30p = 30 ns
Rpd PLATE PD {1.5k*rscale}                      $ other half of the 0.5 VDD precharge divider
Npda PD PRE PDM VSS nmos_rvt nfin=16   $ pull-down switch of the divider
Npdb PDM PRE VSS VSS nmos_rvt nfin=16  $ stacked like the pull-up
* --- decode: static gates, nfin=1 (nfin=2 where a gate drives a 64-fin series switch) ---
* NA NB PREB: input inverters
NPna NA FRC1 VDD VDD pmos_lvt nfin=1         $ input inverter, minimum size: drives two gates
Nna NA FRC1 VSS VSS nmos_lvt nfin=1          $ input inverter, minimum size: drives two gates
NPnb NB FRC0 VDD VDD pmos_lvt nfin=1         $ input inverter, minimum size: drives two gates
Nnb NB FRC0 VSS VSS nmos_lvt nfin=1          $ input inverter, minimum size: drives two gates
NPpb PREB PRE VDD VDD pmos_lvt nfin=1        $ input inverter, minimum size: drives two gates
Npb PREB PRE VSS VSS nmos_lvt nfin=1         $ input inverter, minimum size: drives two gates
* SLOB = NAND3(NA, FRC0, PREB): force VLO on 01 unless PRE
NPl1 SLOB NA VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPl2 SLOB FRC0 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPl3 SLOB PREB VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nl1 SLOB NA XL1 VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
Nl2 XL1 FRC0 XL2 VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
Nl3 XL2 PREB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPl4 SLO SLOB VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nl4 SLO SLOB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
* SHIB = NAND3(FRC1, NB, PREB): force VHI on 10 unless PRE
NPh1 SHIB FRC1 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPh2 SHIB NB VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPh3 SHIB PREB VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nh1 SHIB FRC1 XH1 VSS nmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nh2 XH1 NB XH2 VSS nmos_lvt nfin=1           $ static decode gate, minimum size: speed is not needed
Nh3 XH2 PREB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPh4 SHI SHIB VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nh4 SHI SHIB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
* SMIDB = AOI21(FRC1, FRC0, PRE): force VMID on 11 or PRE
NPm1 XM1 FRC1 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm2 XM1 FRC0 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm3 SMIDB PRE XM1 VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nm1 SMIDB FRC1 XM2 VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nm2 XM2 FRC0 VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
Nm3 SMIDB PRE VSS VSS nmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm4 SMID SMIDB VDD VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
Nm4 SMID SMIDB VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
* NOR01 = NOR2(FRC1, FRC0): released; CONB = NOR2(NOR01, PRE); CON = not CONB
NPr1 XR1 FRC1 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPr2 NOR01 FRC0 XR1 VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
Nr1 NOR01 FRC1 VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nr2 NOR01 FRC0 VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPc1 XC1 NOR01 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPc2 CONB PRE XC1 VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nc1 CONB NOR01 VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nc2 CONB PRE VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPc3 CON CONB VDD VDD pmos_lvt nfin=2  $ drives the 64-fin series NMOS gate
Nc3 CON CONB VSS VSS nmos_lvt nfin=2         $ static decode gate, minimum size: speed is not needed
* --- wire loads ---
C_w_VCTRL VCTRL 0 {2.0f*wscale}
C_w_RB RB 0 {0.5f*wscale}
C_w_PLATE PLATE 0 {1.0f*wscale}
C_w_PU PU 0 {0.2f*wscale}
C_w_PD PD 0 {0.2f*wscale}
C_w_PUM PUM 0 {0.15f*wscale}
C_w_PDM PDM 0 {0.15f*wscale}
C_w_VLO VLO 0 {0.5f*wscale}
C_w_VMID VMID 0 {0.5f*wscale}
C_w_VHI VHI 0 {0.5f*wscale}
C_w_FRC1 FRC1 0 {0.3f*wscale}
C_w_FRC0 FRC0 0 {0.3f*wscale}
C_w_PRE PRE 0 {0.3f*wscale}
C_w_PREB PREB 0 {0.3f*wscale}
C_w_NA NA 0 {0.15f*wscale}
C_w_NB NB 0 {0.15f*wscale}
C_w_SLO SLO 0 {0.3f*wscale}
C_w_SLOB SLOB 0 {0.3f*wscale}
C_w_SHI SHI 0 {0.3f*wscale}
C_w_SHIB SHIB 0 {0.3f*wscale}
C_w_SMID SMID 0 {0.3f*wscale}
C_w_SMIDB SMIDB 0 {0.3f*wscale}
C_w_NOR01 NOR01 0 {0.15f*wscale}
C_w_CON CON 0 {0.5f*wscale}
C_w_CONB CONB 0 {0.5f*wscale}
C_w_XL1 XL1 0 {0.15f*wscale}
C_w_XL2 XL2 0 {0.15f*wscale}
C_w_XH1 XH1 0 {0.15f*wscale}
C_w_XH2 XH2 0 {0.15f*wscale}
C_w_XM1 XM1 0 {0.15f*wscale}
C_w_XM2 XM2 0 {0.15f*wscale}
C_w_XR1 XR1 0 {0.15f*wscale}
C_w_XC1 XC1 0 {0.15f*wscale}
.ends lpf
