* vmon: VCTRL window monitor, two clocked comparators on REFCK's rising edge.
* VCLO = 1 when VCTRL < VLO + 20 mV; VCHI = 1 when VCTRL > VHI - 20 mV
* (DR-6: trips 20 mV inside the window), held until the next edge.
* The 20 mV comes from an internal ladder (0.3, 0.3286, 0.6714, 0.7 VDD;
* steps of 20k in 700k = 0.0286 VDD = 20 mV at 0.7 V): each comparator has
* a signal pair (VCTRL against VLO or VHI) and an equal reference pair on
* two taps 20 mV apart at the same common mode, so the offset is the tap
* difference, not a sized imbalance.
* Low side at ~0.21 V: PMOS-input StrongARM (clocked by !REFCK).
* High side at ~0.49 V: NMOS-input StrongARM (clocked by REFCK).
* VCTRL sees one 3-fin gate in each comparator. VLO and VHI reach their
* gates through 100k into 200 fF (no DC load on the bias ladder): the
* comparators' kick, 80-90 mV on the bare 40k ladder, stays on the 200 fF.
.subckt vmon VCTRL VLO VHI REFCK VCLO VCHI VDD VSS
RFL VLO VLOF {100k*rscale}                 $ kick filter: 100k x 200f = 20 ns, static taps
CFL VLOF VSS {200f*cscale}                 $ takes the gate kick (~0.2 fC -> ~1 mV)
RFH VHI VHIF {100k*rscale}                 $ same for VHI
CFH VHIF VSS {200f*cscale}                 $ same
XCK VSS VDD REFCK CKB INVx1_ASAP7_75t_R    $ clock for the PMOS comparator
* --- offset ladder: 700k (1 uA) ---
RT5 VDD T4 {210k*rscale}                   $ T4 = 0.7 VDD (= VHI nominal)
RT4 T4 T3 {20k*rscale}                     $ T3 = T4 - 20 mV
RT3 T3 T2 {240k*rscale}                    $ T2 = T1 + 20 mV
RT2 T2 T1 {20k*rscale}                     $ the 20 mV step
RT1 T1 VSS {210k*rscale}                   $ T1 = 0.3 VDD (= VLO nominal)
CT4 T4 VSS {50f*cscale}                    $ tap decoupling against kickback
CT3 T3 VSS {50f*cscale}                    $ same
CT2 T2 VSS {50f*cscale}                    $ same
CT1 T1 VSS {50f*cscale}                    $ same
* --- comparator L: low side, trips when VCTRL - VLO < T2 - T1 = 20 mV ---
NTL TL CKB VDD VDD pmos_lvt nfin=12       $ tail: on while CKB is low; wide: T stays near VDD, inputs at full overdrive
NI1L PL VCTRL TL VDD pmos_lvt nfin=3      $ signal pair, 3 fins: small gate load
NI2L QL VLOF TL VDD pmos_lvt nfin=3      $ signal pair
NI3L PL T1 TL VDD pmos_lvt nfin=3      $ reference pair, equal to the signal pair
NI4L QL T2 TL VDD pmos_lvt nfin=3      $ reference pair
NL1L OLN OLP PL VDD pmos_lvt nfin=2     $ cross-coupled PMOS over P
NL2L OLP OLN QL VDD pmos_lvt nfin=2     $ cross-coupled PMOS over Q
NL3L OLN OLP VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NL4L OLP OLN VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NR1L PL CKB VSS VSS nmos_lvt nfin=1      $ reset: discharge P
NR2L QL CKB VSS VSS nmos_lvt nfin=1      $ reset: discharge Q
NR3L OLN CKB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
NR4L OLP CKB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
* --- comparator H: high side, trips when VCTRL - VHI > T3 - T4 = -20 mV ---
NTH TH REFCK VSS VSS nmos_lvt nfin=4        $ tail: on while REFCK is high (evaluate)
NI1H PH VCTRL TH VSS nmos_lvt nfin=3      $ signal pair, 3 fins: small gate load
NI2H QH VHIF TH VSS nmos_lvt nfin=3      $ signal pair
NI3H PH T4 TH VSS nmos_lvt nfin=3      $ reference pair, equal to the signal pair
NI4H QH T3 TH VSS nmos_lvt nfin=3      $ reference pair
NL1H OHN OHP PH VSS nmos_lvt nfin=2     $ cross-coupled NMOS over P
NL2H OHP OHN QH VSS nmos_lvt nfin=2     $ cross-coupled NMOS over Q
NL3H OHN OHP VDD VDD pmos_lvt nfin=2      $ cross-coupled PMOS
NL4H OHP OHN VDD VDD pmos_lvt nfin=2      $ cross-coupled PMOS
NR1H PH REFCK VDD VDD pmos_lvt nfin=1      $ reset: precharge P
NR2H QH REFCK VDD VDD pmos_lvt nfin=1      $ reset: precharge Q
NR3H OHN REFCK VDD VDD pmos_lvt nfin=1      $ reset: outputs high
NR4H OHP REFCK VDD VDD pmos_lvt nfin=1      $ reset: outputs high
* --- hold latches ---
XLL1 VSS VDD OLP VCLOB VCLO NOR2xp33_ASAP7_75t_R   $ VCLO set by OLN high (reset outputs are low)
XLL2 VSS VDD OLN VCLO VCLOB NOR2xp33_ASAP7_75t_R
XLH1 VSS VDD OHN VCHIB VCHI NAND2xp5_ASAP7_75t_R   $ VCHI set by OHN low (reset outputs are high)
XLH2 VSS VDD OHP VCHI VCHIB NAND2xp5_ASAP7_75t_R
* --- wire loads (fF) ---
C_w_VCTRL VCTRL 0 {0.2f*wscale}
C_w_VLO VLO 0 {0.2f*wscale}
C_w_VHI VHI 0 {0.2f*wscale}
C_w_VLOF VLOF 0 {0.2f*wscale}
C_w_VHIF VHIF 0 {0.2f*wscale}
C_w_REFCK REFCK 0 {0.3f*wscale}
C_w_CKB CKB 0 {0.3f*wscale}
C_w_VCLO VCLO 0 {0.3f*wscale}
C_w_VCHI VCHI 0 {0.3f*wscale}
C_w_T1 T1 0 {0.3f*wscale}
C_w_T2 T2 0 {0.3f*wscale}
C_w_T3 T3 0 {0.3f*wscale}
C_w_T4 T4 0 {0.3f*wscale}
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
