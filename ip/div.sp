* div: the helper loop's divider, N = 12 + NSEL (12..16), and the counting chain CK/2, CK/4, CK/8.
*
* Prescaler: TSPC /4/5 of three flops (u1 u2 u3), MC = 1 divides by 5:
*   u1 <= NOR(u2, u3)    u2 <= u1    u3 <= u2 AND MC
* MC = 0: (u1,u2) is a Johnson /4 and u3 clears; MC = 1: the state 001 adds a cycle.
* Every one of the eight states falls into the loop within three CK cycles.
* Each TSPC flop (Yuan-Svensson) samples the static CMOS gate of its first stage at
* CK rise: Q = gate(inputs). A plain inverter input gives Q = NOT D.
*   F1: A1 = NOR(U2, U3)        -> U1  (u1)
*   F2: A2 = NOT U1             -> U2B (NOT u2); an inverter gives U2
*   F3: A3 = NOR(U2B, MCB)      -> U3  (u2 AND MC)
* Swallow/program counter: P prescaler cycles of 4 or 5 CK, the first S of them /5:
*   N = 4P + S; NSEL 0..3 -> P = 3, S = NSEL1..0; NSEL2 = 1 -> P = 4, S = 0 (N = 16;
*   NSEL1..0 are then ignored). Two kit flip-flops clocked on U1 rising (PO):
*   P = 4: k = 00 01 11 10; P = 3: k = 00 01 10 (11 goes to 10, then 00).
*   b1 <= b0;  b0 <= NOR(b1, b0 AND NOT NSEL2)
*   MC = (k < S): 00 if S >= 1, 01 if S >= 2, 10 if S >= 3, never in 11 or when NSEL2 = 1.
*   The thermometer E0 E1 E2 = (S >= 1, 2, 3) AND NOT NSEL2 is static.
*   MC must be settled at the third CK edge after PO: 3 CK periods for the flop,
*   two gates and F3's first stage (460 ps at 6.5 GHz).
* DIVCK: F4 retimes (k = 00) AND u2 on CK, A4 = NOR(KZB, U2B); high for 2 CK periods,
*   rising one F4 delay plus two inverters after the CK edge (the counters' own
*   delays do not reach it). KZB settles 2 CK periods after PO, before F4 samples.
* Counting chain (R6-3): a kit clock gate, a TSPC toggle at CK/2 (CNTQ0) and two kit
*   flip-flop toggles at CK/4 (CNTQ1) and CK/8 (CNTCK), each clocked by the inverse of the
*   stage before: (CNTCK, CNTQ1, CNTQ0) counts the gated CK edges up, in binary.
*   CNTEN low holds GCK low (the gate's latch: no runt pulse); the TSPC toggle is static
*   with its clock low (its output keeper holds Q) and the kit flip-flops are static in
*   either clock level, so all three outputs hold until CNTEN rises, and the restart
*   makes no edge of its own. A TSPC stage would hold only with its clock low: at
*   CK/4 and CK/8 that clock is the stage before's inverse, high in half the states.
* Devices: lvt (Ioff 3 nA a fin at ff_hot keeps the dynamic nodes for the 1 ns of the
* slowest /8 stage; slvt gives only 15% more current). Sizes from short sweeps of
* the kit's devices (Ion 43/38 uA a fin N/P at tt, 33/29 at ss_cold).
.subckt div CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK CNTQ1 CNTQ0 VDD VSS
*
* --- F1: u1 <= NOR(u2, u3) ---
Nf1p1 F1X U2 VDD VDD pmos_lvt nfin=4     $ three-high PMOS stack: widest devices of the prescaler
Nf1p2 F1Y U3 F1X VDD pmos_lvt nfin=4     $ same as Nf1p1
Nf1p3 F1A CK F1Y VDD pmos_lvt nfin=4     $ clock device of the stack, same width
Nf1n1 F1A U2 VSS VSS nmos_lvt nfin=2     $ NOR pull-down, parallel
Nf1n2 F1A U3 VSS VSS nmos_lvt nfin=2     $ NOR pull-down, parallel
Nf1p4 F1B CK VDD VDD pmos_lvt nfin=2     $ precharge of the evaluate stage
Nf1n3 F1B F1A F1Z VSS nmos_lvt nfin=3    $ evaluate stack, two high
Nf1n4 F1Z CK VSS VSS nmos_lvt nfin=3     $ evaluate clock device
Nf1p5 U1 F1B VDD VDD pmos_lvt nfin=3     $ output stage: drives F2, the PO buffer and wire
Nf1n5 U1 CK F1W VSS nmos_lvt nfin=3      $ output stage clock device
Nf1n6 F1W F1B VSS VSS nmos_lvt nfin=3    $ output stage pull-down
*
* --- F2: u2 <= u1 (stored inverted as U2B) ---
Nf2p1 F2X U1 VDD VDD pmos_lvt nfin=3     $ two-high stack (data, clock)
Nf2p2 F2A CK F2X VDD pmos_lvt nfin=3     $ clock device
Nf2n1 F2A U1 VSS VSS nmos_lvt nfin=2     $ inverter pull-down
Nf2p4 F2B CK VDD VDD pmos_lvt nfin=2     $ precharge
Nf2n3 F2B F2A F2Z VSS nmos_lvt nfin=3    $ evaluate
Nf2n4 F2Z CK VSS VSS nmos_lvt nfin=3     $ evaluate clock
Nf2p5 U2B F2B VDD VDD pmos_lvt nfin=3    $ output: drives F3, F4, the U2 inverter
Nf2n5 U2B CK F2W VSS nmos_lvt nfin=3     $ output clock device
Nf2n6 F2W F2B VSS VSS nmos_lvt nfin=3    $ output pull-down
Ni2p U2 U2B VDD VDD pmos_lvt nfin=3      $ static inverter: the Johnson loop needs an odd count
Ni2n U2 U2B VSS VSS nmos_lvt nfin=2      $ of inversions; drives F1's NOR only
*
* --- F3: u3 <= u2 AND MC = NOR(U2B, MCB) ---
Nf3p1 F3X U2B VDD VDD pmos_lvt nfin=4    $ three-high stack as F1
Nf3p2 F3Y MCB F3X VDD pmos_lvt nfin=4    $ MC gate: the static path from the counter
Nf3p3 F3A CK F3Y VDD pmos_lvt nfin=4     $ clock device
Nf3n1 F3A U2B VSS VSS nmos_lvt nfin=2    $ NOR pull-down
Nf3n2 F3A MCB VSS VSS nmos_lvt nfin=2    $ NOR pull-down
Nf3p4 F3B CK VDD VDD pmos_lvt nfin=2     $ precharge
Nf3n3 F3B F3A F3Z VSS nmos_lvt nfin=3    $ evaluate
Nf3n4 F3Z CK VSS VSS nmos_lvt nfin=3     $ evaluate clock
Nf3p5 U3 F3B VDD VDD pmos_lvt nfin=2     $ output: drives F1 only
Nf3n5 U3 CK F3W VSS nmos_lvt nfin=2      $ output clock device
Nf3n6 F3W F3B VSS VSS nmos_lvt nfin=2    $ output pull-down
*
* --- PO buffer: U1 to the counter flip-flops' clocks ---
Nbp1 POB U1 VDD VDD pmos_lvt nfin=2      $ small first inverter keeps U1's load low
Nbn1 POB U1 VSS VSS nmos_lvt nfin=2
Nbp2 PO POB VDD VDD pmos_lvt nfin=3      $ drives two flip-flop clock pins and wire
Nbn2 PO POB VSS VSS nmos_lvt nfin=2
Nk1p1 K1P POB VDD VDD pmos_lvt nfin=1   $ keeper of U1: two stacked single fins (a doubled L),
Nk1p2 U1 POB K1P VDD pmos_lvt nfin=1   $ weak against the output stage; U1 clocks the counter: never mid-rail
Nk1n1 U1 POB K1N VSS nmos_lvt nfin=1
Nk1n2 K1N POB VSS VSS nmos_lvt nfin=1
*
* --- counter, clocked by PO; static thermometer of S ---
XgN2 VSS VDD NSEL2 N2B INVx1_ASAP7_75t_R                   $ NOT NSEL2 (static)
XgT0 VSS VDD NSEL1 NSEL0 T0 NOR2xp33_ASAP7_75t_R           $ S = 0 (static)
XgE0 VSS VDD NSEL2 T0 E0 NOR2xp33_ASAP7_75t_R              $ E0 = S >= 1 and P = 3 (static)
XgE1 VSS VDD N2B NSEL1 E1 AND2x2_ASAP7_75t_R               $ E1 = S >= 2 and P = 3 (static)
XgE2 VSS VDD NSEL1 NSEL0 N2B E2 AND3x1_ASAP7_75t_R         $ E2 = S = 3 and P = 3 (static)
XgD0 VSS VDD N2B B0 B1 D0 AOI21xp5_ASAP7_75t_R             $ b0 <= NOR(b1, b0 AND NOT NSEL2)
Xff0 VSS VDD PO D0 NB0 DFFHQNx1_ASAP7_75t_R                $ counter bit 0, QN = NOT b0
Xff1 VSS VDD PO B0 NB1 DFFHQNx1_ASAP7_75t_R                $ counter bit 1: b1 <= b0
XgB0 VSS VDD NB0 B0 INVx1_ASAP7_75t_R                      $ b0
XgB1 VSS VDD NB1 B1 INVx1_ASAP7_75t_R                      $ b1
XgT1 VSS VDD NB0 E0 E1 T1 AO21x1_ASAP7_75t_R               $ T1 = (NOT b0 AND E0) OR E1
XgMC VSS VDD B1 NB0 E2 NB1 T1 MCB AOI32xp33_ASAP7_75t_R    $ MCB = NOT(b1 nb0 E2 + nb1 T1)
XgKZ VSS VDD NB1 NB0 KZB NAND2xp5_ASAP7_75t_R              $ KZB = NOT(k = 00)
*
* --- F4: DIVCK retimed on CK, D = (k = 00) AND u2 = NOR(KZB, U2B) ---
Nf4p1 F4X KZB VDD VDD pmos_lvt nfin=4    $ three-high stack as F1
Nf4p2 F4Y U2B F4X VDD pmos_lvt nfin=4    $ U2B is the later input: nearer the output
Nf4p3 F4A CK F4Y VDD pmos_lvt nfin=4     $ clock device
Nf4n1 F4A KZB VSS VSS nmos_lvt nfin=2    $ NOR pull-down
Nf4n2 F4A U2B VSS VSS nmos_lvt nfin=2    $ NOR pull-down
Nf4p4 F4B CK VDD VDD pmos_lvt nfin=2     $ precharge
Nf4n3 F4B F4A F4Z VSS nmos_lvt nfin=3    $ evaluate
Nf4n4 F4Z CK VSS VSS nmos_lvt nfin=3     $ evaluate clock
Nf4p5 DQ F4B VDD VDD pmos_lvt nfin=2     $ output: one inverter load
Nf4n5 DQ CK F4W VSS nmos_lvt nfin=2      $ output clock device
Nf4n6 F4W F4B VSS VSS nmos_lvt nfin=2    $ output pull-down
Nd1p DQB DQ VDD VDD pmos_lvt nfin=2      $ DIVCK buffer: static, so DIVCK never floats
Nd1n DQB DQ VSS VSS nmos_lvt nfin=2
Nk4p1 K4P DQB VDD VDD pmos_lvt nfin=1   $ keeper of DQ: two stacked single fins (a doubled L),
Nk4p2 DQ DQB K4P VDD pmos_lvt nfin=1   $ weak against the output stage; DIVCK never drifts
Nk4n1 DQ DQB K4N VSS nmos_lvt nfin=1
Nk4n2 K4N DQB VSS VSS nmos_lvt nfin=1
Nd2p DIVCK DQB VDD VDD pmos_lvt nfin=4   $ drives the PFD's flip-flop clock and the route
Nd2n DIVCK DQB VSS VSS nmos_lvt nfin=3
*
* --- counting chain: clock gate, TSPC toggle at CK/2, kit flip-flop toggles at CK/4, CK/8 ---
Xicg VSS VDD CNTEN VSS CK GCK ICGx1_ASAP7_75t_R            $ latch-based gate: no runt pulse when CNTEN moves
Nc1p1 C1X C1Q VDD VDD pmos_lvt nfin=2    $ /2 at up to 6.5 GHz: stage 1 is an inverter of Q
Nc1p2 C1A GCK C1X VDD pmos_lvt nfin=2    $ clock device
Nc1n1 C1A C1Q VSS VSS nmos_lvt nfin=2    $ pull-down
Nc1p4 C1B GCK VDD VDD pmos_lvt nfin=2    $ precharge
Nc1n3 C1B C1A C1Z VSS nmos_lvt nfin=2    $ evaluate
Nc1n4 C1Z GCK VSS VSS nmos_lvt nfin=2    $ evaluate clock
Nc1p5 C1Q C1B VDD VDD pmos_lvt nfin=2    $ output: own stage 1 and the next clock inverter
Nc1n5 C1Q GCK C1W VSS nmos_lvt nfin=2    $ output clock device
Nc1n6 C1W C1B VSS VSS nmos_lvt nfin=2    $ output pull-down
Nc1ip C1K C1Q VDD VDD pmos_lvt nfin=2    $ static inverter: the next flop's clock
Nc1in C1K C1Q VSS VSS nmos_lvt nfin=2   $ 2 fins as its PMOS: C1K drives a flip-flop clock pin, the CNTQ0 driver and a keeper
Nkc1p1 Kc1P C1K VDD VDD pmos_lvt nfin=1   $ keeper of C1Q: two stacked single fins (a doubled L),
Nkc1p2 C1Q C1K Kc1P VDD pmos_lvt nfin=1   $ weak against the output stage; holds CNTQ0 while CNTEN is low
Nkc1n1 C1Q C1K Kc1N VSS nmos_lvt nfin=1 $ keeper NMOS side: two stacked single fins, as the PMOS side
Nkc1n2 Kc1N C1K VSS VSS nmos_lvt nfin=1 $ same as Nkc1n1
Xff2 VSS VDD C1K QN2 QN2 DFFHQNx1_ASAP7_75t_R              $ CK/4: toggles on C1Q falling, static when stopped
Xff3 VSS VDD QN2 QN3 QN3 DFFHQNx1_ASAP7_75t_R              $ CK/8: toggles on Q2 falling (QN2 rising)
Nq0p CNTQ0 C1K VDD VDD pmos_lvt nfin=3   $ CNTQ0 driver: the logic's latch and its route, up to 3.25 GHz
Nq0n CNTQ0 C1K VSS VSS nmos_lvt nfin=2   $ 2 fins: an NMOS fin is the stronger
Nq1p CNTQ1 QN2 VDD VDD pmos_lvt nfin=3   $ CNTQ1 driver: the logic's latch and its route
Nq1n CNTQ1 QN2 VSS VSS nmos_lvt nfin=2   $ 2 fins: an NMOS fin is the stronger
Nc4p CNTCK QN3 VDD VDD pmos_lvt nfin=3   $ CNTCK driver: the logic's counter flop and its route
Nc4n CNTCK QN3 VSS VSS nmos_lvt nfin=2   $ 2 fins: an NMOS fin is the stronger
* --- wire loads (estimated from fanout and length; the flops sit in one row) ---
C_w_CK CK 0 {0.5f*wscale}
C_w_NSEL2 NSEL2 0 {0.3f*wscale}
C_w_NSEL1 NSEL1 0 {0.3f*wscale}
C_w_NSEL0 NSEL0 0 {0.2f*wscale}
C_w_CNTEN CNTEN 0 {0.2f*wscale}
C_w_DIVCK DIVCK 0 {0.3f*wscale}
C_w_CNTCK CNTCK 0 {0.3f*wscale}
C_w_CNTQ1 CNTQ1 0 {0.3f*wscale}
C_w_CNTQ0 CNTQ0 0 {0.3f*wscale}
C_w_F1X F1X 0 {0.15f*wscale}
C_w_F1Y F1Y 0 {0.15f*wscale}
C_w_F1A F1A 0 {0.2f*wscale}
C_w_F1B F1B 0 {0.2f*wscale}
C_w_F1Z F1Z 0 {0.15f*wscale}
C_w_F1W F1W 0 {0.15f*wscale}
C_w_U1 U1 0 {0.3f*wscale}
C_w_F2X F2X 0 {0.15f*wscale}
C_w_F2A F2A 0 {0.2f*wscale}
C_w_F2B F2B 0 {0.2f*wscale}
C_w_F2Z F2Z 0 {0.15f*wscale}
C_w_F2W F2W 0 {0.15f*wscale}
C_w_U2B U2B 0 {0.3f*wscale}
C_w_U2 U2 0 {0.2f*wscale}
C_w_F3X F3X 0 {0.15f*wscale}
C_w_F3Y F3Y 0 {0.15f*wscale}
C_w_F3A F3A 0 {0.2f*wscale}
C_w_F3B F3B 0 {0.2f*wscale}
C_w_F3Z F3Z 0 {0.15f*wscale}
C_w_F3W F3W 0 {0.15f*wscale}
C_w_U3 U3 0 {0.2f*wscale}
C_w_POB POB 0 {0.15f*wscale}
C_w_PO PO 0 {0.3f*wscale}
C_w_N2B N2B 0 {0.2f*wscale}
C_w_T0 T0 0 {0.15f*wscale}
C_w_E0 E0 0 {0.2f*wscale}
C_w_E1 E1 0 {0.2f*wscale}
C_w_E2 E2 0 {0.2f*wscale}
C_w_D0 D0 0 {0.15f*wscale}
C_w_NB0 NB0 0 {0.3f*wscale}
C_w_NB1 NB1 0 {0.3f*wscale}
C_w_B0 B0 0 {0.2f*wscale}
C_w_B1 B1 0 {0.2f*wscale}
C_w_T1 T1 0 {0.15f*wscale}
C_w_MCB MCB 0 {0.3f*wscale}
C_w_KZB KZB 0 {0.3f*wscale}
C_w_F4X F4X 0 {0.15f*wscale}
C_w_F4Y F4Y 0 {0.15f*wscale}
C_w_F4A F4A 0 {0.2f*wscale}
C_w_F4B F4B 0 {0.2f*wscale}
C_w_F4Z F4Z 0 {0.15f*wscale}
C_w_F4W F4W 0 {0.15f*wscale}
C_w_DQ DQ 0 {0.15f*wscale}
C_w_DQB DQB 0 {0.15f*wscale}
C_w_GCK GCK 0 {0.2f*wscale}
C_w_C1X C1X 0 {0.15f*wscale}
C_w_C1A C1A 0 {0.15f*wscale}
C_w_C1B C1B 0 {0.15f*wscale}
C_w_C1Z C1Z 0 {0.15f*wscale}
C_w_C1W C1W 0 {0.15f*wscale}
C_w_C1Q C1Q 0 {0.2f*wscale}
C_w_C1K C1K 0 {0.25f*wscale}
C_w_QN2 QN2 0 {0.25f*wscale}
C_w_QN3 QN3 0 {0.2f*wscale}
C_w_K1P K1P 0 {0.15f*wscale}
C_w_K1N K1N 0 {0.15f*wscale}
C_w_K4P K4P 0 {0.15f*wscale}
C_w_K4N K4N 0 {0.15f*wscale}
C_w_Kc1P Kc1P 0 {0.15f*wscale}
C_w_Kc1N Kc1N 0 {0.15f*wscale}
.ends div
