* vmon: VCTRL window monitor, two auto-zeroed comparators (review R3-8).
* VCLO = 1 when VCTRL < VLO + 20 mV; VCHI = 1 when VCTRL > VHI - 20 mV
* (DR-6: trips 20 mV inside the window), held until the next decision.
* Each side is a resistor-loaded preamp (gain about 5) with output offset storage, then a
* StrongARM latch. REFCK low (zero phase): the preamp's gates sit on the reference
* (signal gate on VLO or VHI, reference gate on one ladder tap) and its outputs charge
* the 2 fF coupling capacitors against the latch inputs held at VB: the pair's offset
* (two lines, 21 mV sigma) is stored there. REFCK high (compare): the signal gate moves
* to VCTRL, the reference gate to the tap 20 mV away, so the latch sees the preamp's
* gain times (VCTRL - VLO - 20 mV) (or VCTRL - VHI + 20 mV) and nothing of the pair's
* offset; the latch's own offset (about 25 mV sigma) is divided by the gain. The latch
* fires on CKD, REFCK delayed by about 0.7 ns (the preamp settles in 0.25 ns).
* The 20 mV comes from the internal ladder (0.3, 0.3286, 0.6714, 0.7 VDD; steps of 20k
* in 700k = 0.0286 VDD = 20 mV at 0.7 V).
* VCTRL sees one 2-fin gate a side, switched between VCTRL and VLO (VHI) each cycle: it
* moves C_gate (VCTRL - VLO) a cycle, a few nA (tb_vmon.sp's vctrl_load_na). VLO and VHI
* reach their switches through 100k into 200 fF (no DC load on the bias ladder).
.subckt vmon VCTRL VLO VHI REFCK VCLO VCHI VDD VSS
RFL VLO VLOF {100k*rscale}                 $ kick filter: 100k x 200f = 20 ns, static taps
CFL VLOF VSS {200f*cscale}                 $ takes the switched gate charge (~0.02 fC -> 0.1 mV)
RFH VHI VHIF {100k*rscale}                 $ same for VHI
CFH VHIF VSS {200f*cscale}                 $ same
* --- clocks: CKB = !REFCK; CKD = REFCK delayed by 100k x 10f (about 0.7 ns) ---
XCK VSS VDD REFCK CKB INVx1_ASAP7_75t_R    $ zero-phase switch clock
XD1 VSS VDD REFCK CKI INVx1_ASAP7_75t_R    $ delay chain input
RDL CKI CKR {100k*rscale}                  $ delay: preamp (0.25 ns) settled before the latch fires
CDL CKR VSS {10f*cscale}                   $ delay capacitor
XD2 VSS VDD CKR CKS INVx1_ASAP7_75t_R      $ squares the RC edge
XD3 VSS VDD CKS CKD INVx2_ASAP7_75t_R      $ CKD: latch clock, drives both latch tails
* --- offset ladder: 700k (1 uA) ---
RT5 VDD T4 {210k*rscale}                   $ T4 = 0.7 VDD (= VHI nominal)
RT4 T4 T3 {20k*rscale}                     $ T3 = T4 - 20 mV
RT3 T3 T2 {240k*rscale}                    $ T2 = T1 + 20 mV
RT2 T2 T1 {20k*rscale}                     $ the 20 mV step
RT1 T1 VSS {210k*rscale}                   $ T1 = 0.3 VDD (= VLO nominal)
CT4 T4 VSS {50f*cscale}                    $ tap decoupling against the switched gates
CT3 T3 VSS {50f*cscale}                    $ same
CT2 T2 VSS {50f*cscale}                    $ same
CT1 T1 VSS {50f*cscale}                    $ same
* --- latch reset level VB = 2/3 VDD (its own divider: the coupling caps' recharge stays off the taps) ---
RB1 VDD VB {150k*rscale}                   $ VB about 0.47 V: NMOS latch input well on
RB2 VB VSS {300k*rscale}                   $ 1.6 uA
CB VB VSS {100f*cscale}                    $ both latch inputs reset to it together: its ripple is common mode
* --- low side: PMOS preamp at ~0.21 V ---
* zero: GSL = VLOF, GRL = T1; compare: GSL = VCTRL, GRL = T2
* step at the gates (VCTRL - VLOF) - (T2 - T1): DL rises when VCTRL < VLO + 20 mV
NS1L GSL REFCK VCTRL VSS nmos_lvt nfin=1    $ compare switch (NMOS at 0.2 V: 0.5 V overdrive)
NS2L GSL CKB VLOF VSS nmos_lvt nfin=1       $ zero switch
NS3L GRL REFCK T2 VSS nmos_lvt nfin=1       $ compare switch, reference
NS4L GRL CKB T1 VSS nmos_lvt nfin=1         $ zero switch, reference
RTL VDD SL {60k*rscale}                     $ tail about 4 uA: source near 0.45 V
NP1L DL GSL SL VDD pmos_lvt nfin=2          $ signal input: 2 fins, small switched gate
NP2L DR GRL SL VDD pmos_lvt nfin=2          $ reference input (its offset and NP1L's are stored)
RL1L DL VSS {100k*rscale}                   $ load: 2 uA x 100k = 0.2 V, gain gm R about 5
RL2L DR VSS {100k*rscale}                   $ load
CC1L DL LPL {2f*cscale}                     $ output offset storage
CC2L DR LQL {2f*cscale}                     $ output offset storage
NZ1L LPL REFCK VB VDD pmos_lvt nfin=1        $ latch input reset to VB in the zero phase (PMOS: an NMOS passes 0.44 V too weakly at ss_cold)
NZ2L LQL REFCK VB VDD pmos_lvt nfin=1         $ same
* latch L: LPL high -> OLN low -> VCLO
NTL TL CKD VSS VSS nmos_lvt nfin=4          $ tail: fires on CKD
NI1L PL LPL TL VSS nmos_lvt nfin=2          $ latch input
NI2L QL LQL TL VSS nmos_lvt nfin=2          $ latch input
NL1L OLN OLP PL VSS nmos_lvt nfin=2         $ cross-coupled NMOS over P
NL2L OLP OLN QL VSS nmos_lvt nfin=2         $ cross-coupled NMOS over Q
NL3L OLN OLP VDD VDD pmos_lvt nfin=2        $ cross-coupled PMOS
NL4L OLP OLN VDD VDD pmos_lvt nfin=2        $ cross-coupled PMOS
NR1L PL CKD VDD VDD pmos_lvt nfin=1         $ reset: precharge P
NR2L QL CKD VDD VDD pmos_lvt nfin=1         $ reset: precharge Q
NR3L OLN CKD VDD VDD pmos_lvt nfin=1        $ reset: outputs high
NR4L OLP CKD VDD VDD pmos_lvt nfin=1        $ reset: outputs high
* --- high side: NMOS preamp at ~0.49 V ---
* zero: GSH = VHIF, GRH = T4; compare: GSH = VCTRL, GRH = T3
* step at the gates (VCTRL - VHIF) - (T3 - T4): DHL falls when VCTRL > VHI - 20 mV
NS1H GSH CKB VCTRL VDD pmos_lvt nfin=1      $ compare switch (PMOS at 0.5 V: 0.5 V overdrive)
NS2H GSH REFCK VHIF VDD pmos_lvt nfin=1     $ zero switch
NS3H GRH CKB T3 VDD pmos_lvt nfin=1         $ compare switch, reference
NS4H GRH REFCK T4 VDD pmos_lvt nfin=1       $ zero switch, reference
RTH SH VSS {60k*rscale}                     $ tail about 4 uA: source near 0.25 V
NN1H DHL GSH SH VSS nmos_lvt nfin=2         $ signal input: 2 fins, small switched gate
NN2H DHR GRH SH VSS nmos_lvt nfin=2         $ reference input
RL1H VDD DHL {100k*rscale}                  $ load: output near 0.5 V, gain about 5
RL2H VDD DHR {100k*rscale}                  $ load
CC1H DHR LPH {2f*cscale}                    $ output offset storage (DHR rises with VCTRL)
CC2H DHL LQH {2f*cscale}                    $ output offset storage
NZ1H LPH REFCK VB VDD pmos_lvt nfin=1         $ latch input reset to VB in the zero phase
NZ2H LQH REFCK VB VDD pmos_lvt nfin=1         $ same
* latch H: LPH high -> OHN low -> VCHI
NTH TH CKD VSS VSS nmos_lvt nfin=4          $ tail: fires on CKD
NI1H PH LPH TH VSS nmos_lvt nfin=2          $ latch input
NI2H QH LQH TH VSS nmos_lvt nfin=2          $ latch input
NL1H OHN OHP PH VSS nmos_lvt nfin=2         $ cross-coupled NMOS over P
NL2H OHP OHN QH VSS nmos_lvt nfin=2         $ cross-coupled NMOS over Q
NL3H OHN OHP VDD VDD pmos_lvt nfin=2        $ cross-coupled PMOS
NL4H OHP OHN VDD VDD pmos_lvt nfin=2        $ cross-coupled PMOS
NR1H PH CKD VDD VDD pmos_lvt nfin=1         $ reset: precharge P
NR2H QH CKD VDD VDD pmos_lvt nfin=1         $ reset: precharge Q
NR3H OHN CKD VDD VDD pmos_lvt nfin=1        $ reset: outputs high
NR4H OHP CKD VDD VDD pmos_lvt nfin=1        $ reset: outputs high
* --- hold latches: set by the latch's N output going low (reset outputs are high) ---
XLL1 VSS VDD OLN VCLOB VCLO NAND2xp5_ASAP7_75t_R
XLL2 VSS VDD OLP VCLO VCLOB NAND2xp5_ASAP7_75t_R
XLH1 VSS VDD OHN VCHIB VCHI NAND2xp5_ASAP7_75t_R
XLH2 VSS VDD OHP VCHI VCHIB NAND2xp5_ASAP7_75t_R
* --- wire loads (fF) ---
C_w_VCTRL VCTRL 0 {0.2f*wscale}
C_w_VLO VLO 0 {0.2f*wscale}
C_w_VHI VHI 0 {0.2f*wscale}
C_w_VLOF VLOF 0 {0.2f*wscale}
C_w_VHIF VHIF 0 {0.2f*wscale}
C_w_REFCK REFCK 0 {0.3f*wscale}
C_w_CKB CKB 0 {0.3f*wscale}
C_w_CKI CKI 0 {0.15f*wscale}
C_w_CKR CKR 0 {0.15f*wscale}
C_w_CKS CKS 0 {0.15f*wscale}
C_w_CKD CKD 0 {0.3f*wscale}
C_w_VCLO VCLO 0 {0.3f*wscale}
C_w_VCHI VCHI 0 {0.3f*wscale}
C_w_T1 T1 0 {0.3f*wscale}
C_w_T2 T2 0 {0.3f*wscale}
C_w_T3 T3 0 {0.3f*wscale}
C_w_T4 T4 0 {0.3f*wscale}
C_w_VB VB 0 {0.3f*wscale}
C_w_GSL GSL 0 {0.15f*wscale}
C_w_GRL GRL 0 {0.15f*wscale}
C_w_SL SL 0 {0.15f*wscale}
C_w_DL DL 0 {0.15f*wscale}
C_w_DR DR 0 {0.15f*wscale}
C_w_LPL LPL 0 {0.15f*wscale}
C_w_LQL LQL 0 {0.15f*wscale}
C_w_GSH GSH 0 {0.15f*wscale}
C_w_GRH GRH 0 {0.15f*wscale}
C_w_SH SH 0 {0.15f*wscale}
C_w_DHL DHL 0 {0.15f*wscale}
C_w_DHR DHR 0 {0.15f*wscale}
C_w_LPH LPH 0 {0.15f*wscale}
C_w_LQH LQH 0 {0.15f*wscale}
C_w_TL TL 0 {0.15f*wscale}
C_w_PL PL 0 {0.15f*wscale}
C_w_QL QL 0 {0.15f*wscale}
C_w_OLN OLN 0 {0.15f*wscale}
C_w_OLP OLP 0 {0.15f*wscale}
C_w_TH TH 0 {0.15f*wscale}
C_w_PH PH 0 {0.15f*wscale}
C_w_QH QH 0 {0.15f*wscale}
C_w_OHN OHN 0 {0.15f*wscale}
C_w_OHP OHP 0 {0.15f*wscale}
C_w_VCLOB VCLOB 0 {0.15f*wscale}
C_w_VCHIB VCHIB 0 {0.15f*wscale}
.ends vmon
