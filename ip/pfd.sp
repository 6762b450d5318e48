* pfd: helper-loop phase-frequency detector with a selectable dead zone.
* Two kit flip-flops (D high) and a delayed reset form the classic PFD.
* The outputs keep only the part of the phase error beyond the zone:
*   UP = QA . QAS . !QB' . RSTN      DN = QB . QBS . !QA' . RSTN
* QAS is QA through an R-C delay (narrow or wide, picked by DZW) and an
* AO22 selector; !QB' is QB through the same INV and AO22 without the R-C.
* UP rises Tdz after REFCK's edge and falls when DIVCK's edge sets QB, so
* its width is max(0, e - Tdz), Tdz = R-C delay + one inverter; the matched
* path cancels the other gate delays, which alone spread 2x over corners.
* RSTN holds both outputs low while the flops clear (no glitch).
* The delays are R (ideal, rscale) into MOS gate capacitance, not cscale
* capacitors: R*Cgate spreads about 0.8-1.2 where R*C would spread 0.72-1.32.
* FLAG: a sticky flop S is set asynchronously by any UP or DN pulse; on
* each delayed REFCK edge (CKF) the flag flop takes S and S clears in the
* same edge, so no pulse is lost between sampling and clearing. A runt
* pulse under ~10 ps (e within ~10 ps of the zone edge) may not set S.
* Ports: REFCK DIVCK (full swing, rising edges compared), DZW (0: narrow
* +-40-80 ps, 1: wide +-0.45-0.9 ns), UP DN (to fllcp), FLAG, VDD, VSS.
.subckt pfd REFCK DIVCK DZW UP DN FLAG VDD VSS
* --- phase-frequency core: kit async-reset flops, D tied high ---
XFA VSS VDD REFCK VDD RSTN VDD QAN DFFASRHQNx1_ASAP7_75t_R  $ REF flop; QN output only
XFB VSS VDD DIVCK VDD RSTN VDD QBN DFFASRHQNx1_ASAP7_75t_R  $ DIV flop, same cell for matched clk-to-q
XIA VSS VDD QAN QA INVx2_ASAP7_75t_R     $ x2: drives both delay branches and the gates
XIB VSS VDD QBN QB INVx2_ASAP7_75t_R     $ x2: mirror of XIA
* --- reset: NAND of QA QB, then four inverters (about 35 ps at tt) so both
*     flops are firmly set before they clear ---
XRN VSS VDD QA QB R0 NAND2xp5_ASAP7_75t_R  $ minimum: one load, speed not critical
XR1 VSS VDD R0 R1 INVx1_ASAP7_75t_R        $ reset delay stage
XR2 VSS VDD R1 R2 INVx1_ASAP7_75t_R        $ reset delay stage
XR3 VSS VDD R2 R3 INVx1_ASAP7_75t_R        $ reset delay stage
XR4 VSS VDD R3 RSTN INVx2_ASAP7_75t_R      $ x2: drives two flop resets and two output gates
* --- zone select ---
XZI VSS VDD DZW DZWB INVx1_ASAP7_75t_R     $ DZW complement for the selectors
* --- REF side delays ---
* narrow: 12k into 48 fins of gate (~2.6 fF); zone about 57 ps at tt
RNA QA AN {12k*rscale}                     $ sets the narrow zone (with one inverter)
NCNA VSS AN VSS VSS nmos_lvt nfin=48        $ MOS capacitor, tracks R only (no cscale)
XNA1 VSS VDD AN ANB INVx1_ASAP7_75t_R      $ squares the R-C ramp
XNA2 VSS VDD ANB AND INVx1_ASAP7_75t_R     $ back to true polarity
* wide: two 47k sections into 160 fins each (~8 fF), ~0.3 ns each
RWA1 QA AW1 {47k*rscale}                   $ wide section 1
NCWA1 VSS AW1 VSS VSS nmos_lvt nfin=160     $ MOS capacitor
XWA1 VSS VDD AW1 AW1B INVx1_ASAP7_75t_R    $ restores the edge between sections
RWA2 AW1B AW2 {47k*rscale}                 $ wide section 2
NCWA2 VSS AW2 VSS VSS nmos_lvt nfin=160     $ MOS capacitor
XWA2 VSS VDD AW2 AWD INVx1_ASAP7_75t_R     $ true polarity: QA delayed
XSA VSS VDD AND DZWB AWD DZW QAS AO22x1_ASAP7_75t_R  $ QAS = DZW ? AWD : AND
* --- DIV side delays, a copy of the REF side ---
RNB QB BN {12k*rscale}                     $ copy of RNA
NCNB VSS BN VSS VSS nmos_lvt nfin=48        $ copy of NCNA
XNB1 VSS VDD BN BNB INVx1_ASAP7_75t_R      $ copy
XNB2 VSS VDD BNB BND INVx1_ASAP7_75t_R     $ copy
RWB1 QB BW1 {47k*rscale}                   $ copy of RWA1
NCWB1 VSS BW1 VSS VSS nmos_lvt nfin=160     $ copy
XWB1 VSS VDD BW1 BW1B INVx1_ASAP7_75t_R    $ copy
RWB2 BW1B BW2 {47k*rscale}                 $ copy of RWA2
NCWB2 VSS BW2 VSS VSS nmos_lvt nfin=160     $ copy
XWB2 VSS VDD BW2 BWD INVx1_ASAP7_75t_R     $ copy
XSB VSS VDD BND DZWB BWD DZW QBS AO22x1_ASAP7_75t_R  $ QBS = DZW ? BWD : BND
* --- matched copies of the selector path: the edge that ends a pulse goes
*     through the same gates (INV, AO22) as the one that starts it, so the
*     zone is the R-C part plus one inverter, not a sum of gate delays ---
XAM1 VSS VDD QA QAM1 INVx1_ASAP7_75t_R                 $ matches XNA2
XAM2 VSS VDD QAM1 VDD VSS VSS QAM AO22x1_ASAP7_75t_R   $ matches XSA (buffer: A1.1 + 0.0)
XBM1 VSS VDD QB QBM1 INVx1_ASAP7_75t_R                 $ matches XNB2
XBM2 VSS VDD QBM1 VDD VSS VSS QBM AO22x1_ASAP7_75t_R   $ matches XSB
* --- outputs: UP = QA.QAS.!QB.RSTN, DN = QB.QBS.!QA.RSTN ---
XUP VSS VDD QA QAS QBM RSTN UP AND4x1_ASAP7_75t_R  $ x1 drives the pump's input gates
XDN VSS VDD QB QBS QAM RSTN DN AND4x1_ASAP7_75t_R  $ copy of XUP
* --- FLAG: sticky S, sampled and cleared on one delayed REFCK edge ---
XSN VSS VDD UP DN SETN NOR2xp33_ASAP7_75t_R       $ low while any pulse is out
* CKF = REFCK + ten inverters (about 80 ps at tt): after a DN pulse has
* ended (REFCK + clk-to-q + INV + AO22 + AND4, ~60 ps) and before an UP
* pulse can start (REFCK + clk-to-q + narrow delay, ~120 ps), at every corner
XC1 VSS VDD REFCK CK1 INVx1_ASAP7_75t_R            $ flag clock delay
XC2 VSS VDD CK1 CK2 INVx1_ASAP7_75t_R              $ flag clock delay
XC3 VSS VDD CK2 CK3 INVx1_ASAP7_75t_R              $ flag clock delay
XC4 VSS VDD CK3 CK4 INVx1_ASAP7_75t_R              $ flag clock delay
XC5 VSS VDD CK4 CK5 INVx1_ASAP7_75t_R              $ flag clock delay
XC6 VSS VDD CK5 CK6 INVx1_ASAP7_75t_R              $ flag clock delay
XC7 VSS VDD CK6 CK7 INVx1_ASAP7_75t_R              $ flag clock delay
XC8 VSS VDD CK7 CK8 INVx1_ASAP7_75t_R              $ flag clock delay
XC9 VSS VDD CK8 CK9 INVx1_ASAP7_75t_R              $ flag clock delay
XC10 VSS VDD CK9 CKF INVx1_ASAP7_75t_R             $ drives the two flag flops
XS VSS VDD CKF VSS VDD SETN SQN DFFASRHQNx1_ASAP7_75t_R  $ S: set by a pulse, cleared (D=0) each edge
XF VSS VDD CKF SQN FLAG DFFHQNx1_ASAP7_75t_R       $ FLAG = S before the edge (QN of SQN)
* --- wire loads (estimated from fanout and length, fF) ---
C_w_REFCK REFCK 0 {0.4f*wscale}
C_w_DIVCK DIVCK 0 {0.3f*wscale}
C_w_DZW DZW 0 {0.3f*wscale}
C_w_UP UP 0 {0.4f*wscale}
C_w_DN DN 0 {0.4f*wscale}
C_w_FLAG FLAG 0 {0.3f*wscale}
C_w_QAN QAN 0 {0.3f*wscale}
C_w_QBN QBN 0 {0.3f*wscale}
C_w_QA QA 0 {0.5f*wscale}
C_w_QB QB 0 {0.5f*wscale}
C_w_R0 R0 0 {0.15f*wscale}
C_w_R1 R1 0 {0.15f*wscale}
C_w_R2 R2 0 {0.15f*wscale}
C_w_R3 R3 0 {0.15f*wscale}
C_w_RSTN RSTN 0 {0.5f*wscale}
C_w_DZWB DZWB 0 {0.3f*wscale}
C_w_AN AN 0 {0.15f*wscale}
C_w_ANB ANB 0 {0.15f*wscale}
C_w_AND AND 0 {0.15f*wscale}
C_w_AW1 AW1 0 {0.15f*wscale}
C_w_AW1B AW1B 0 {0.15f*wscale}
C_w_AW2 AW2 0 {0.15f*wscale}
C_w_AWD AWD 0 {0.15f*wscale}
C_w_QAS QAS 0 {0.2f*wscale}
C_w_BN BN 0 {0.15f*wscale}
C_w_BNB BNB 0 {0.15f*wscale}
C_w_BND BND 0 {0.15f*wscale}
C_w_BW1 BW1 0 {0.15f*wscale}
C_w_BW1B BW1B 0 {0.15f*wscale}
C_w_BW2 BW2 0 {0.15f*wscale}
C_w_BWD BWD 0 {0.15f*wscale}
C_w_QBS QBS 0 {0.2f*wscale}
C_w_SETN SETN 0 {0.15f*wscale}
C_w_CK1 CK1 0 {0.15f*wscale}
C_w_CK2 CK2 0 {0.15f*wscale}
C_w_CK3 CK3 0 {0.15f*wscale}
C_w_QAM1 QAM1 0 {0.15f*wscale}
C_w_QAM QAM 0 {0.15f*wscale}
C_w_QBM1 QBM1 0 {0.15f*wscale}
C_w_QBM QBM 0 {0.15f*wscale}
C_w_CK4 CK4 0 {0.15f*wscale}
C_w_CK5 CK5 0 {0.15f*wscale}
C_w_CK6 CK6 0 {0.15f*wscale}
C_w_CK7 CK7 0 {0.15f*wscale}
C_w_CK8 CK8 0 {0.15f*wscale}
C_w_CK9 CK9 0 {0.15f*wscale}
C_w_CKF CKF 0 {0.3f*wscale}
C_w_SQN SQN 0 {0.15f*wscale}
.ends pfd
