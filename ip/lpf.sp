* lpf: passive second-order loop filter with force, precharge and calibration paths
* Ports: VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS
*   VCTRL: filter node, 0.15-0.55 V. FRC1 FRC0 PRE PCAL: logic, 0/VDD.
*   VLO VMID VHI: taps of the bias ladder (source impedance about 10k: not stiff).
* Filter: R 10k in series with C1 15p (VCTRL to VSS), C2 0.3p (VCTRL to VSS), each C behind
* a series gate.
* Priority PRE > PCAL > FRC.
* FRC[1:0] = 00 released, 01 VLO, 10 VHI, 11 VMID. While forced, a series transmission gate
* opens between R and C1's plate: C1 keeps its charge (the loop's state) and the tap only has to
* move VCTRL, C2 and the ring's gates, which settles through the ladder's 10k in 8 reference cycles.
* PCAL (the trim's gain counts, R4-1): C1's plate and C2 are parked behind their series gates and
* VCTRL returns to VMID through Rcal, of the filter's kind: 330k seen from VCTRL with the ladder's
* VMID tap. The pump at code 16 (1.85 uA/V average, +-VDD/7 in) then holds VCTRL at VMID +-60 mV.
* Rcal sees only VCTRL's own 30-40 fF (tau about 10 ns at tt), so it settles inside the
* 8-cycle dwell; with C2 on VCTRL it would take 100 ns.
* PRE (over all) closes both series gates, drives VCTRL from VMID and C1's plate from a switched
* 0.5 VDD divider of 2 x 1.5k (230 uA while PRE is high only): C1 within 2 mV of VMID in 50-175 ns.
.subckt lpf VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS
* --- filter ---
R1 VCTRL RB {10k*rscale}    $ loop-filter zero resistor (architecture, loop budget)
C1 PLATE VSS {15p*cscale}      $ integrating capacitor: zeta about 1.5 with the gain held (R5)
C2 P2 VSS {0.3p*cscale}  $ ripple pole
* series gate R-to-C1: on when released or PRE; 64 fins a side give about 0.1k, 1% of R
Nser RB CON PLATE VSS nmos_lvt nfin=64   $ low Ron at low VCTRL, off with Vgs <= -0.15 V when open
NPser RB CONB PLATE VDD pmos_lvt nfin=64  $ low Ron at high VCTRL; pair keeps Ron flat over 0.15-0.55 V
* series gate VCTRL-to-C2: open only in PCAL; about 0.4k against C2, a zero near 1 GHz
Nc2s VCTRL SCALB P2 VSS nmos_lvt nfin=16   $ reverse gate drive when parked: holds C2's charge
NPc2s VCTRL SCAL P2 VDD pmos_lvt nfin=16   $ pair keeps Ron flat over 0.15-0.55 V
* --- calibration resistor to VMID (PCAL only) ---
Ncal VCTRL SCAL RCX VSS nmos_lvt nfin=4    $ Ron a few k, under 1% of Rcal
NPcal VCTRL SCALB RCX VDD pmos_lvt nfin=4  $ pair: Ron flat over VMID +-0.1 V
Rcal RCX VMID {318k*rscale}                 $ 330k at VCTRL with VMID's 10k tap: 0.185 uA x 330k = 61 mV
* --- force gates, tap to VCTRL: 8 fins a side, Ron about 1k, under the ladder's 8-10k ---
Nflo VLO SLO VCTRL VSS nmos_lvt nfin=8       $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPflo VLO SLOB VCTRL VDD pmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
Nfhi VHI SHI VCTRL VSS nmos_lvt nfin=8       $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPfhi VHI SHIB VCTRL VDD pmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
Nfmd VMID SMID VCTRL VSS nmos_lvt nfin=8     $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
NPfmd VMID SMIDB VCTRL VDD pmos_lvt nfin=8   $ 8 fins as its pair: Ron about 1k beside the ladder 8-10k
* --- precharge divider onto C1's plate (PRE only); rvt keeps its off leakage low at 105 C ---
* Each switch is a stack whose middle node is clamped to the far rail while PRE is low, so the
* device at the plate sees reverse gate drive: the plain stacks leaked 4.3 nA into C1 at ss_hot.
NPpua PU PREB PUM VDD pmos_rvt nfin=12  $ Ron near the NMOS's at tt so the divider sits at 0.5 VDD
NPpub PUM PREB VDD VDD pmos_rvt nfin=12 $ half the fins of the 30p filter's: C1 is half
Npuc PUM PREB VSS VSS nmos_lvt nfin=1   $ clamp: PUM to VSS while PRE is low, Vsg of NPpua <= -0.15 V
Rpu PU PLATE {1.5k*rscale}                 $ 1.5k + 1.5k (+ switches): tau about 1.2k x 15p = 18 ns
Rpd PLATE PD {1.5k*rscale}                      $ other half of the 0.5 VDD precharge divider
Npda PD PRE PDM VSS nmos_rvt nfin=8   $ pull-down switch of the divider
Npdb PDM PRE VSS VSS nmos_rvt nfin=8  $ stacked like the pull-up
NPpdc PDM PRE VDD VDD pmos_lvt nfin=1  $ clamp: PDM to VDD while PRE is low, Vgs of Npda <= -0.15 V
* --- decode: static gates, nfin=1 (nfin=2 where a gate drives a 16- or 64-fin switch) ---
* NA NB PREB PCB: input inverters
NPna NA FRC1 VDD VDD pmos_lvt nfin=1         $ input inverter, minimum size: drives two gates
Nna NA FRC1 VSS VSS nmos_lvt nfin=1          $ input inverter, minimum size: drives two gates
NPnb NB FRC0 VDD VDD pmos_lvt nfin=1         $ input inverter, minimum size: drives two gates
Nnb NB FRC0 VSS VSS nmos_lvt nfin=1          $ input inverter, minimum size: drives two gates
NPpb PREB PRE VDD VDD pmos_lvt nfin=1        $ input inverter, minimum size: drives three gates
Npb PREB PRE VSS VSS nmos_lvt nfin=1         $ input inverter, minimum size: drives three gates
NPqb PCB PCAL VDD VDD pmos_lvt nfin=1        $ input inverter, minimum size: drives four gates
Nqb PCB PCAL VSS VSS nmos_lvt nfin=1         $ input inverter, minimum size: drives four gates
* FEN = NOR2(PRE, PCAL): the low and high forces are allowed
NPe1 XE1 PRE VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPe2 FEN PCAL XE1 VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Ne1 FEN PRE VSS VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
Ne2 FEN PCAL VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
* SLOB = NAND3(NA, FRC0, FEN): force VLO on 01 unless PRE or PCAL
NPl1 SLOB NA VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPl2 SLOB FRC0 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPl3 SLOB FEN VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nl1 SLOB NA XL1 VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
Nl2 XL1 FRC0 XL2 VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
Nl3 XL2 FEN VSS VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
NPl4 SLO SLOB VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nl4 SLO SLOB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
* SHIB = NAND3(FRC1, NB, FEN): force VHI on 10 unless PRE or PCAL
NPh1 SHIB FRC1 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPh2 SHIB NB VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPh3 SHIB FEN VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nh1 SHIB FRC1 XH1 VSS nmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nh2 XH1 NB XH2 VSS nmos_lvt nfin=1           $ static decode gate, minimum size: speed is not needed
Nh3 XH2 FEN VSS VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
NPh4 SHI SHIB VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nh4 SHI SHIB VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
* SMIDB = AOI31(FRC1, FRC0, PCB, PRE): force VMID on 11 unless PCAL, or on PRE
NPm1 XM1 FRC1 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm2 XM1 FRC0 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm5 XM1 PCB VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPm3 SMIDB PRE XM1 VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nm1 SMIDB FRC1 XM2 VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nm2 XM2 FRC0 XM3 VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
Nm5 XM3 PCB VSS VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
Nm3 SMIDB PRE VSS VSS nmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPm4 SMID SMIDB VDD VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
Nm4 SMID SMIDB VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
* NOR01 = NOR2(FRC1, FRC0): released; CONB = AOI21(NOR01, PCB, PRE); CON = not CONB
NPr1 XR1 FRC1 VDD VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
NPr2 NOR01 FRC0 XR1 VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
Nr1 NOR01 FRC1 VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nr2 NOR01 FRC0 VSS VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPc1 XC1 NOR01 VDD VDD pmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
NPc4 XC1 PCB VDD VDD pmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPc2 CONB PRE XC1 VDD pmos_lvt nfin=1        $ static decode gate, minimum size: speed is not needed
Nc1 CONB NOR01 XC2 VSS nmos_lvt nfin=1       $ static decode gate, minimum size: speed is not needed
Nc4 XC2 PCB VSS VSS nmos_lvt nfin=1          $ static decode gate, minimum size: speed is not needed
Nc2 CONB PRE VSS VSS nmos_lvt nfin=1         $ static decode gate, minimum size: speed is not needed
NPc3 CON CONB VDD VDD pmos_lvt nfin=2        $ drives the 64-fin series NMOS gate
Nc3 CON CONB VSS VSS nmos_lvt nfin=2         $ drives the 64-fin series NMOS gate
* SCALB = NAND2(PCAL, PREB): calibration; SCAL = not SCALB
NPk1 SCALB PCAL VDD VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
NPk2 SCALB PREB VDD VDD pmos_lvt nfin=1      $ static decode gate, minimum size: speed is not needed
Nk1 SCALB PCAL XK1 VSS nmos_lvt nfin=2       $ stack of two: 2 fins, SCALB drives the 16-fin C2 gate
Nk2 XK1 PREB VSS VSS nmos_lvt nfin=2         $ stack of two: 2 fins, SCALB drives the 16-fin C2 gate
NPk3 SCAL SCALB VDD VDD pmos_lvt nfin=2      $ drives the 16-fin C2 PMOS gate
Nk3 SCAL SCALB VSS VSS nmos_lvt nfin=2       $ drives the 16-fin C2 PMOS gate
* --- wire loads ---
C_w_VCTRL VCTRL 0 {2.0f*wscale}
C_w_RB RB 0 {0.5f*wscale}
C_w_PLATE PLATE 0 {1.0f*wscale}
C_w_P2 P2 0 {0.3f*wscale}
C_w_RCX RCX 0 {0.3f*wscale}
C_w_PU PU 0 {0.2f*wscale}
C_w_PD PD 0 {0.2f*wscale}
C_w_PUM PUM 0 {0.2f*wscale}
C_w_PDM PDM 0 {0.2f*wscale}
C_w_VLO VLO 0 {0.5f*wscale}
C_w_VMID VMID 0 {0.5f*wscale}
C_w_VHI VHI 0 {0.5f*wscale}
C_w_FRC1 FRC1 0 {0.3f*wscale}
C_w_FRC0 FRC0 0 {0.3f*wscale}
C_w_PRE PRE 0 {0.3f*wscale}
C_w_PCAL PCAL 0 {0.3f*wscale}
C_w_PREB PREB 0 {0.3f*wscale}
C_w_PCB PCB 0 {0.3f*wscale}
C_w_FEN FEN 0 {0.2f*wscale}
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
C_w_SCAL SCAL 0 {0.3f*wscale}
C_w_SCALB SCALB 0 {0.3f*wscale}
C_w_XL1 XL1 0 {0.15f*wscale}
C_w_XL2 XL2 0 {0.15f*wscale}
C_w_XH1 XH1 0 {0.15f*wscale}
C_w_XH2 XH2 0 {0.15f*wscale}
C_w_XM1 XM1 0 {0.15f*wscale}
C_w_XM2 XM2 0 {0.15f*wscale}
C_w_XM3 XM3 0 {0.15f*wscale}
C_w_XR1 XR1 0 {0.15f*wscale}
C_w_XC1 XC1 0 {0.15f*wscale}
C_w_XC2 XC2 0 {0.15f*wscale}
C_w_XE1 XE1 0 {0.15f*wscale}
C_w_XK1 XK1 0 {0.15f*wscale}
.ends lpf
