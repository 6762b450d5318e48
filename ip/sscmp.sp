* sscmp: clocked window comparator on the held sampler voltages.
* On PEN's rising edge (just after each sample) two StrongARM comparators
* decide whether VSP - VSN > +Vth (A) or < -Vth (B), Vth = VRH - VRL =
* 0.25 VDD = 0.175 V at 0.7 V (0.7 A_d for A_d 0.25 V/rad; ratiometric,
* as the isobuf swing that sets A_d comes from the same supply-ratio ladder).
* Each comparator has two equal PMOS input pairs: the signal pair and a
* reference pair on an internal ladder, so it compares (VSP - VSN) with
* (VRH - VRL) at the same common mode (ladder centre 0.2 V, the sampler's
* 0.15-0.25 V). PMOS inputs: the 0.15-0.25 V inputs leave NMOS near cut-off.
* VSP and VSN see one 3-fin gate in each comparator and nothing else.
* NOR latches hold each decision while PEN is low (comparators in reset);
* SSERR = A or B, held until the next evaluation.
.subckt sscmp VSP VSN PEN SSERR VDD VSS
XCK VSS VDD PEN PENB INVx2_ASAP7_75t_R     $ x2: two tails and eight reset gates
* --- threshold ladder: 700k (1 uA), taps 0.4107 and 0.1607 VDD ---
RL1 VDD VRH {412.5k*rscale}                $ 0.5893 of 700k
RL2 VRH VRL {175k*rscale}                  $ 0.25 of 700k: Vth = VDD/4
RL3 VRL VSS {112.5k*rscale}                $ 0.1607 of 700k: VRL 0.1125 V, centre 0.2 V
CRH VRH VSS {50f*cscale}                   $ holds the tap against the comparators' kick
CRL VRL VSS {50f*cscale}                   $ same
* --- comparator A: trips when VSP - VSN > VRH - VRL ---
NTA TA PENB VDD VDD pmos_lvt nfin=12       $ tail: on while PENB is low; wide: T stays near VDD, inputs at full overdrive
NI1A PA VSN TA VDD pmos_lvt nfin=2      $ signal pair, 2 fins: gate load < 0.5 fF a side in both states
NI2A QA VSP TA VDD pmos_lvt nfin=2      $ signal pair
NI3A PA VRH TA VDD pmos_lvt nfin=2      $ reference pair, equal to the signal pair
NI4A QA VRL TA VDD pmos_lvt nfin=2      $ reference pair
NL1A OAN OAP PA VDD pmos_lvt nfin=2     $ cross-coupled PMOS over P
NL2A OAP OAN QA VDD pmos_lvt nfin=2     $ cross-coupled PMOS over Q
NL3A OAN OAP VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NL4A OAP OAN VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NR1A PA PENB VSS VSS nmos_lvt nfin=1      $ reset: discharge P
NR2A QA PENB VSS VSS nmos_lvt nfin=1      $ reset: discharge Q
NR3A OAN PENB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
NR4A OAP PENB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
* --- comparator B: trips when VSN - VSP > VRH - VRL ---
NTB TB PENB VDD VDD pmos_lvt nfin=12       $ tail: on while PENB is low; wide: T stays near VDD, inputs at full overdrive
NI1B PB VSP TB VDD pmos_lvt nfin=2      $ signal pair, 2 fins: gate load < 0.5 fF a side in both states
NI2B QB VSN TB VDD pmos_lvt nfin=2      $ signal pair
NI3B PB VRH TB VDD pmos_lvt nfin=2      $ reference pair, equal to the signal pair
NI4B QB VRL TB VDD pmos_lvt nfin=2      $ reference pair
NL1B OBN OBP PB VDD pmos_lvt nfin=2     $ cross-coupled PMOS over P
NL2B OBP OBN QB VDD pmos_lvt nfin=2     $ cross-coupled PMOS over Q
NL3B OBN OBP VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NL4B OBP OBN VSS VSS nmos_lvt nfin=2      $ cross-coupled NMOS
NR1B PB PENB VSS VSS nmos_lvt nfin=1      $ reset: discharge P
NR2B QB PENB VSS VSS nmos_lvt nfin=1      $ reset: discharge Q
NR3B OBN PENB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
NR4B OBP PENB VSS VSS nmos_lvt nfin=1      $ reset: outputs low
* --- hold latches (NOR SR: set by the trip output, reset by the other) ---
XLA1 VSS VDD OAP HAB HA NOR2xp33_ASAP7_75t_R    $ HA = A tripped
XLA2 VSS VDD OAN HA HAB NOR2xp33_ASAP7_75t_R
XLB1 VSS VDD OBP HBB HB NOR2xp33_ASAP7_75t_R    $ HB = B tripped
XLB2 VSS VDD OBN HB HBB NOR2xp33_ASAP7_75t_R
XOR VSS VDD HB HA SSERR OR2x2_ASAP7_75t_R       $ SSERR = HA or HB; x2 drives the logic's input
* --- wire loads (fF) ---
C_w_VSP VSP 0 {0.2f*wscale}
C_w_VSN VSN 0 {0.2f*wscale}
C_w_PEN PEN 0 {0.3f*wscale}
C_w_PENB PENB 0 {0.3f*wscale}
C_w_SSERR SSERR 0 {0.3f*wscale}
C_w_VRH VRH 0 {0.3f*wscale}
C_w_VRL VRL 0 {0.3f*wscale}
C_w_TA TA 0 {0.15f*wscale}
C_w_PA PA 0 {0.15f*wscale}
C_w_QA QA 0 {0.15f*wscale}
C_w_OAN OAN 0 {0.15f*wscale}
C_w_OAP OAP 0 {0.15f*wscale}
C_w_TB TB 0 {0.15f*wscale}
C_w_PB PB 0 {0.15f*wscale}
C_w_QB QB 0 {0.15f*wscale}
C_w_OBN OBN 0 {0.15f*wscale}
C_w_OBP OBP 0 {0.15f*wscale}
C_w_HA HA 0 {0.15f*wscale}
C_w_HAB HAB 0 {0.15f*wscale}
C_w_HB HB 0 {0.15f*wscale}
C_w_HBB HBB 0 {0.15f*wscale}
.ends sscmp
