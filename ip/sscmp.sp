* Signed threshold DAC: THR offset binary (64 = 0), T = (THR - 64) VDD/128 on VSP - VSN.
* Two 256-unit strings VDD..VSS (unit VDD/256). Each: a fixed foot, a fine section of
* binary segments 1, 2, 4 units with bypass switches (bits 2..0), a 16-tap coarse ladder
* (8 units a step), the fine complement (total stays 256 units), the top resistor. The
* fine section lifts the whole coarse ladder; a 4-level tree takes tap THR[6:3] (VRP)
* or 15 - THR[6:3] (VRN), gates only. VRP at THR + 1 units, VRN at 129 - THR, so
* VRP - VRN = (THR - 64) VDD/128 about 65/256 VDD. Monotonic: the bypass switches sit
* near VSS (full gate drive) and carry at most 7 units of the string.
* Three PMOS-input StrongARMs (signal pair + reference pair on one tail):
* A: VSP - VSN > VRP - VRN (CMPA); B: VSN - VSP > VRP - VRN; S: VSP - VSN > 0 (SGN).
* Timing from PEN: evaluate from PEN's rise until S (charged while PEN is high)
* decays through RS, about 0.45 ns after PEN falls; then reset for the rest of the
* cycle. NOR latches hold each decision through reset until the next evaluation.
* SSERR = A or B.
.subckt sscmp VSP VSN PEN THR6 THR5 THR4 THR3 THR2 THR1 THR0 SSERR CMPA SGN VDD VSS
* --- evaluate window ---
XPI VSS VDD PEN PENB INVx1_ASAP7_75t_R        $ drives the stretch pull-up
NPU S PENB VDD VDD pmos_lvt nfin=4            $ charges S within a 0.15 ns PEN
RS S VSS {120k*rscale}                        $ S decays: window ends ~0.45 ns after PEN
CS S VSS {6f*cscale}                          $ with RS: ln2 RC about 0.5 ns
XEV VSS VDD PEN S EVB0 NOR2x1_ASAP7_75t_R     $ evaluate from PEN's rise, no stretch delay
XEB1 VSS VDD EVB0 EV INVx2_ASAP7_75t_R          $ x2: drives the x3
XEB2 VSS VDD EV EVB INVx3_ASAP7_75t_R         $ x3: three 12-fin tails and 12 resets
* --- code bits, both polarities ---
XB6N VSS VDD THR6 B6N INVx1_ASAP7_75t_R
XB6P VSS VDD B6N B6P INVx1_ASAP7_75t_R
XB5N VSS VDD THR5 B5N INVx1_ASAP7_75t_R
XB5P VSS VDD B5N B5P INVx1_ASAP7_75t_R
XB4N VSS VDD THR4 B4N INVx1_ASAP7_75t_R
XB4P VSS VDD B4N B4P INVx1_ASAP7_75t_R
XB3N VSS VDD THR3 B3N INVx1_ASAP7_75t_R
XB3P VSS VDD B3N B3P INVx1_ASAP7_75t_R
XB2N VSS VDD THR2 B2N INVx1_ASAP7_75t_R
XB2P VSS VDD B2N B2P INVx1_ASAP7_75t_R
XB1N VSS VDD THR1 B1N INVx1_ASAP7_75t_R
XB1P VSS VDD B1N B1P INVx1_ASAP7_75t_R
XB0N VSS VDD THR0 B0N INVx1_ASAP7_75t_R
XB0P VSS VDD B0N B0P INVx1_ASAP7_75t_R
* --- string P: VRP = tap THR[6:3], fine in on bits high ---
RPX VSS GP0 {20k*rscale}            $ foot: VRP 1 unit up
RPG0 GP0 GP1 {20k*rscale}            $ 1 unit
NPG0 GP0 B0N GP1 VSS nmos_rvt nfin=8    $ bypass: rvt, little leak; 8 fins, Ron u/20
RPG1 GP1 GP2 {40k*rscale}            $ 2 units
NPG1 GP1 B1N GP2 VSS nmos_rvt nfin=8    $ bypass
RPG2 GP2 KP0 {80k*rscale}            $ 4 units
NPG2 GP2 B2N KP0 VSS nmos_rvt nfin=8    $ bypass
RPK0 KP0 KP1 {160k*rscale}          $ coarse: 8 units a tap
RPK1 KP1 KP2 {160k*rscale}          $ coarse
RPK2 KP2 KP3 {160k*rscale}          $ coarse
RPK3 KP3 KP4 {160k*rscale}          $ coarse
RPK4 KP4 KP5 {160k*rscale}          $ coarse
RPK5 KP5 KP6 {160k*rscale}          $ coarse
RPK6 KP6 KP7 {160k*rscale}          $ coarse
RPK7 KP7 KP8 {160k*rscale}          $ coarse
RPK8 KP8 KP9 {160k*rscale}          $ coarse
RPK9 KP9 KP10 {160k*rscale}          $ coarse
RPK10 KP10 KP11 {160k*rscale}          $ coarse
RPK11 KP11 KP12 {160k*rscale}          $ coarse
RPK12 KP12 KP13 {160k*rscale}          $ coarse
RPK13 KP13 KP14 {160k*rscale}          $ coarse
RPK14 KP14 KP15 {160k*rscale}          $ coarse
RPH0 KP15 HP1 {20k*rscale}            $ complement
NPH0 KP15 B0P HP1 VSS nmos_lvt nfin=8    $ lvt: drive at 0.35 V; sets the current only
RPH1 HP1 HP2 {40k*rscale}            $ complement
NPH1 HP1 B1P HP2 VSS nmos_lvt nfin=8    $ complement bypass
RPH2 HP2 HP3 {80k*rscale}            $ complement
NPH2 HP2 B2P HP3 VSS nmos_lvt nfin=8    $ complement bypass
RPT HP3 VDD {2560k*rscale}          $ 128 units: 256 with the fine 7
NPT0_0A TP0_0 B3N KP0 VSS nmos_rvt nfin=1  $ rvt 1 fin: no current, little leak
NPT0_0B TP0_0 B3P KP1 VSS nmos_rvt nfin=1  $ tree
NPT0_1A TP0_1 B3N KP2 VSS nmos_rvt nfin=1  $ tree
NPT0_1B TP0_1 B3P KP3 VSS nmos_rvt nfin=1  $ tree
NPT0_2A TP0_2 B3N KP4 VSS nmos_rvt nfin=1  $ tree
NPT0_2B TP0_2 B3P KP5 VSS nmos_rvt nfin=1  $ tree
NPT0_3A TP0_3 B3N KP6 VSS nmos_rvt nfin=1  $ tree
NPT0_3B TP0_3 B3P KP7 VSS nmos_rvt nfin=1  $ tree
NPT0_4A TP0_4 B3N KP8 VSS nmos_rvt nfin=1  $ tree
NPT0_4B TP0_4 B3P KP9 VSS nmos_rvt nfin=1  $ tree
NPT0_5A TP0_5 B3N KP10 VSS nmos_rvt nfin=1  $ tree
NPT0_5B TP0_5 B3P KP11 VSS nmos_rvt nfin=1  $ tree
NPT0_6A TP0_6 B3N KP12 VSS nmos_rvt nfin=1  $ tree
NPT0_6B TP0_6 B3P KP13 VSS nmos_rvt nfin=1  $ tree
NPT0_7A TP0_7 B3N KP14 VSS nmos_rvt nfin=1  $ tree
NPT0_7B TP0_7 B3P KP15 VSS nmos_rvt nfin=1  $ tree
NPT1_0A TP1_0 B4N TP0_0 VSS nmos_rvt nfin=1  $ tree
NPT1_0B TP1_0 B4P TP0_1 VSS nmos_rvt nfin=1  $ tree
NPT1_1A TP1_1 B4N TP0_2 VSS nmos_rvt nfin=1  $ tree
NPT1_1B TP1_1 B4P TP0_3 VSS nmos_rvt nfin=1  $ tree
NPT1_2A TP1_2 B4N TP0_4 VSS nmos_rvt nfin=1  $ tree
NPT1_2B TP1_2 B4P TP0_5 VSS nmos_rvt nfin=1  $ tree
NPT1_3A TP1_3 B4N TP0_6 VSS nmos_rvt nfin=1  $ tree
NPT1_3B TP1_3 B4P TP0_7 VSS nmos_rvt nfin=1  $ tree
NPT2_0A TP2_0 B5N TP1_0 VSS nmos_rvt nfin=1  $ tree
NPT2_0B TP2_0 B5P TP1_1 VSS nmos_rvt nfin=1  $ tree
NPT2_1A TP2_1 B5N TP1_2 VSS nmos_rvt nfin=1  $ tree
NPT2_1B TP2_1 B5P TP1_3 VSS nmos_rvt nfin=1  $ tree
NPT3_0A VRP B6N TP2_0 VSS nmos_rvt nfin=1  $ tree
NPT3_0B VRP B6P TP2_1 VSS nmos_rvt nfin=1  $ tree
* --- string N: VRN = tap 15 - THR[6:3], fine in on bits low ---
RNX VSS GN0 {40k*rscale}            $ foot: VRN 2 units up
RNG0 GN0 GN1 {20k*rscale}            $ 1 unit
NNG0 GN0 B0P GN1 VSS nmos_rvt nfin=8    $ bypass: rvt, little leak; 8 fins, Ron u/20
RNG1 GN1 GN2 {40k*rscale}            $ 2 units
NNG1 GN1 B1P GN2 VSS nmos_rvt nfin=8    $ bypass
RNG2 GN2 KN0 {80k*rscale}            $ 4 units
NNG2 GN2 B2P KN0 VSS nmos_rvt nfin=8    $ bypass
RNK0 KN0 KN1 {160k*rscale}          $ coarse: 8 units a tap
RNK1 KN1 KN2 {160k*rscale}          $ coarse
RNK2 KN2 KN3 {160k*rscale}          $ coarse
RNK3 KN3 KN4 {160k*rscale}          $ coarse
RNK4 KN4 KN5 {160k*rscale}          $ coarse
RNK5 KN5 KN6 {160k*rscale}          $ coarse
RNK6 KN6 KN7 {160k*rscale}          $ coarse
RNK7 KN7 KN8 {160k*rscale}          $ coarse
RNK8 KN8 KN9 {160k*rscale}          $ coarse
RNK9 KN9 KN10 {160k*rscale}          $ coarse
RNK10 KN10 KN11 {160k*rscale}          $ coarse
RNK11 KN11 KN12 {160k*rscale}          $ coarse
RNK12 KN12 KN13 {160k*rscale}          $ coarse
RNK13 KN13 KN14 {160k*rscale}          $ coarse
RNK14 KN14 KN15 {160k*rscale}          $ coarse
RNH0 KN15 HN1 {20k*rscale}            $ complement
NNH0 KN15 B0N HN1 VSS nmos_lvt nfin=8    $ lvt: drive at 0.35 V; sets the current only
RNH1 HN1 HN2 {40k*rscale}            $ complement
NNH1 HN1 B1N HN2 VSS nmos_lvt nfin=8    $ complement bypass
RNH2 HN2 HN3 {80k*rscale}            $ complement
NNH2 HN2 B2N HN3 VSS nmos_lvt nfin=8    $ complement bypass
RNT HN3 VDD {2540k*rscale}          $ 127 units: 256 with the fine 7
NNT0_0A TN0_0 B3P KN0 VSS nmos_rvt nfin=1  $ rvt 1 fin: no current, little leak
NNT0_0B TN0_0 B3N KN1 VSS nmos_rvt nfin=1  $ tree
NNT0_1A TN0_1 B3P KN2 VSS nmos_rvt nfin=1  $ tree
NNT0_1B TN0_1 B3N KN3 VSS nmos_rvt nfin=1  $ tree
NNT0_2A TN0_2 B3P KN4 VSS nmos_rvt nfin=1  $ tree
NNT0_2B TN0_2 B3N KN5 VSS nmos_rvt nfin=1  $ tree
NNT0_3A TN0_3 B3P KN6 VSS nmos_rvt nfin=1  $ tree
NNT0_3B TN0_3 B3N KN7 VSS nmos_rvt nfin=1  $ tree
NNT0_4A TN0_4 B3P KN8 VSS nmos_rvt nfin=1  $ tree
NNT0_4B TN0_4 B3N KN9 VSS nmos_rvt nfin=1  $ tree
NNT0_5A TN0_5 B3P KN10 VSS nmos_rvt nfin=1  $ tree
NNT0_5B TN0_5 B3N KN11 VSS nmos_rvt nfin=1  $ tree
NNT0_6A TN0_6 B3P KN12 VSS nmos_rvt nfin=1  $ tree
NNT0_6B TN0_6 B3N KN13 VSS nmos_rvt nfin=1  $ tree
NNT0_7A TN0_7 B3P KN14 VSS nmos_rvt nfin=1  $ tree
NNT0_7B TN0_7 B3N KN15 VSS nmos_rvt nfin=1  $ tree
NNT1_0A TN1_0 B4P TN0_0 VSS nmos_rvt nfin=1  $ tree
NNT1_0B TN1_0 B4N TN0_1 VSS nmos_rvt nfin=1  $ tree
NNT1_1A TN1_1 B4P TN0_2 VSS nmos_rvt nfin=1  $ tree
NNT1_1B TN1_1 B4N TN0_3 VSS nmos_rvt nfin=1  $ tree
NNT1_2A TN1_2 B4P TN0_4 VSS nmos_rvt nfin=1  $ tree
NNT1_2B TN1_2 B4N TN0_5 VSS nmos_rvt nfin=1  $ tree
NNT1_3A TN1_3 B4P TN0_6 VSS nmos_rvt nfin=1  $ tree
NNT1_3B TN1_3 B4N TN0_7 VSS nmos_rvt nfin=1  $ tree
NNT2_0A TN2_0 B5P TN1_0 VSS nmos_rvt nfin=1  $ tree
NNT2_0B TN2_0 B5N TN1_1 VSS nmos_rvt nfin=1  $ tree
NNT2_1A TN2_1 B5P TN1_2 VSS nmos_rvt nfin=1  $ tree
NNT2_1B TN2_1 B5N TN1_3 VSS nmos_rvt nfin=1  $ tree
NNT3_0A VRN B6P TN2_0 VSS nmos_rvt nfin=1  $ tree
NNT3_0B VRN B6N TN2_1 VSS nmos_rvt nfin=1  $ tree
CRP VRP VSS {7.3f*cscale}                     $ as the holds: the kick matches
CRN VRN VSS {7.3f*cscale}                     $ as the holds
RST VDD SREF {3.6meg*rscale}                 $ S's reference: VDD/4
RSB SREF VSS {1.2meg*rscale}                 $ a quarter of the divider
CCM SREF VSS {10f*cscale}                    $ holds against the kick
* --- comparator A: trips when VSP - VSN > VRP - VRN ---
NTA TA EVB VDD VDD pmos_lvt nfin=12          $ tail: T stays near VDD, full overdrive
NI1A PA VSN TA VDD pmos_lvt nfin=2          $ signal pair, 2 fins: small gate load
NI2A QA VSP TA VDD pmos_lvt nfin=2          $ signal pair
NI3A PA VRP TA VDD pmos_lvt nfin=2          $ reference pair, equal to the signal pair
NI4A QA VRN TA VDD pmos_lvt nfin=2          $ reference pair
NL1A OAN OAP PA VDD pmos_lvt nfin=2        $ cross-coupled PMOS over P
NL2A OAP OAN QA VDD pmos_lvt nfin=2        $ cross-coupled PMOS over Q
NL3A OAN OAP VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NL4A OAP OAN VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NR1A PA EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge P
NR2A QA EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge Q
NR3A OAN EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
NR4A OAP EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
XLA1 VSS VDD OAP HAB HA NOR2xp33_ASAP7_75t_R    $ HA = A tripped
XLA2 VSS VDD OAN HA HAB NOR2xp33_ASAP7_75t_R   $ smallest: light load on OAN
* --- comparator B: trips when VSN - VSP > VRP - VRN ---
NTB TB EVB VDD VDD pmos_lvt nfin=12          $ tail: T stays near VDD, full overdrive
NI1B PB VSP TB VDD pmos_lvt nfin=2          $ signal pair, 2 fins: small gate load
NI2B QB VSN TB VDD pmos_lvt nfin=2          $ signal pair
NI3B PB VRP TB VDD pmos_lvt nfin=2          $ reference pair, equal to the signal pair
NI4B QB VRN TB VDD pmos_lvt nfin=2          $ reference pair
NL1B OBN OBP PB VDD pmos_lvt nfin=2        $ cross-coupled PMOS over P
NL2B OBP OBN QB VDD pmos_lvt nfin=2        $ cross-coupled PMOS over Q
NL3B OBN OBP VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NL4B OBP OBN VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NR1B PB EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge P
NR2B QB EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge Q
NR3B OBN EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
NR4B OBP EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
XLB1 VSS VDD OBP HBB HB NOR2xp33_ASAP7_75t_R    $ HB = B tripped
XLB2 VSS VDD OBN HB HBB NOR2xp33_ASAP7_75t_R   $ smallest: light load on OBN
* --- comparator S: trips when VSP - VSN > 0 ---
NTS TS EVB VDD VDD pmos_lvt nfin=12          $ tail: T stays near VDD, full overdrive
NI1S PS VSN TS VDD pmos_lvt nfin=2          $ signal pair, 2 fins: small gate load
NI2S QS VSP TS VDD pmos_lvt nfin=2          $ signal pair
NI3S PS SREF TS VDD pmos_lvt nfin=2          $ reference pair, equal to the signal pair
NI4S QS SREF TS VDD pmos_lvt nfin=2          $ reference pair
NL1S OSN OSP PS VDD pmos_lvt nfin=2        $ cross-coupled PMOS over P
NL2S OSP OSN QS VDD pmos_lvt nfin=2        $ cross-coupled PMOS over Q
NL3S OSN OSP VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NL4S OSP OSN VSS VSS nmos_lvt nfin=2         $ cross-coupled NMOS
NR1S PS EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge P
NR2S QS EVB VSS VSS nmos_lvt nfin=1            $ reset: discharge Q
NR3S OSN EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
NR4S OSP EVB VSS VSS nmos_lvt nfin=1           $ reset: outputs low
XLS1 VSS VDD OSP HSB HS NOR2xp33_ASAP7_75t_R    $ HS = S tripped
XLS2 VSS VDD OSN HS HSB NOR2xp33_ASAP7_75t_R   $ smallest: light load on OSN
* --- outputs ---
XOA VSS VDD HA CMPA BUFx2_ASAP7_75t_R            $ drives the logic's input
XOR VSS VDD HB HA SSERR OR2x2_ASAP7_75t_R        $ SSERR = A or B
XOS VSS VDD HS SGN BUFx2_ASAP7_75t_R
* --- wire loads (fF) ---
C_w_VSP VSP 0 {0.2f*wscale}
C_w_VSN VSN 0 {0.2f*wscale}
C_w_PEN PEN 0 {0.3f*wscale}
C_w_SSERR SSERR 0 {0.3f*wscale}
C_w_CMPA CMPA 0 {0.3f*wscale}
C_w_SGN SGN 0 {0.3f*wscale}
C_w_THR6 THR6 0 {0.15f*wscale}
C_w_THR5 THR5 0 {0.15f*wscale}
C_w_THR4 THR4 0 {0.15f*wscale}
C_w_THR3 THR3 0 {0.15f*wscale}
C_w_THR2 THR2 0 {0.15f*wscale}
C_w_THR1 THR1 0 {0.15f*wscale}
C_w_THR0 THR0 0 {0.15f*wscale}
C_w_PENB PENB 0 {0.15f*wscale}
C_w_S S 0 {0.15f*wscale}
C_w_EVB0 EVB0 0 {0.15f*wscale}
C_w_EV EV 0 {0.15f*wscale}
C_w_EVB EVB 0 {0.4f*wscale}
C_w_B6N B6N 0 {0.3f*wscale}
C_w_B6P B6P 0 {0.3f*wscale}
C_w_B5N B5N 0 {0.3f*wscale}
C_w_B5P B5P 0 {0.3f*wscale}
C_w_B4N B4N 0 {0.3f*wscale}
C_w_B4P B4P 0 {0.3f*wscale}
C_w_B3N B3N 0 {0.3f*wscale}
C_w_B3P B3P 0 {0.3f*wscale}
C_w_B2N B2N 0 {0.3f*wscale}
C_w_B2P B2P 0 {0.3f*wscale}
C_w_B1N B1N 0 {0.3f*wscale}
C_w_B1P B1P 0 {0.3f*wscale}
C_w_B0N B0N 0 {0.3f*wscale}
C_w_B0P B0P 0 {0.3f*wscale}
C_w_VRP VRP 0 {0.3f*wscale}
C_w_VRN VRN 0 {0.3f*wscale}
C_w_TA TA 0 {0.15f*wscale}
C_w_PA PA 0 {0.15f*wscale}
C_w_QA QA 0 {0.15f*wscale}
C_w_OAN OAN 0 {0.15f*wscale}
C_w_OAP OAP 0 {0.15f*wscale}
C_w_HA HA 0 {0.15f*wscale}
C_w_HAB HAB 0 {0.15f*wscale}
C_w_TB TB 0 {0.15f*wscale}
C_w_PB PB 0 {0.15f*wscale}
C_w_QB QB 0 {0.15f*wscale}
C_w_OBN OBN 0 {0.15f*wscale}
C_w_OBP OBP 0 {0.15f*wscale}
C_w_HB HB 0 {0.15f*wscale}
C_w_HBB HBB 0 {0.15f*wscale}
C_w_TS TS 0 {0.15f*wscale}
C_w_PS PS 0 {0.15f*wscale}
C_w_QS QS 0 {0.15f*wscale}
C_w_OSN OSN 0 {0.15f*wscale}
C_w_OSP OSP 0 {0.15f*wscale}
C_w_HS HS 0 {0.15f*wscale}
C_w_HSB HSB 0 {0.15f*wscale}
C_w_GP0 GP0 0 {0.15f*wscale}
C_w_GP1 GP1 0 {0.15f*wscale}
C_w_GP2 GP2 0 {0.15f*wscale}
C_w_KP0 KP0 0 {0.15f*wscale}
C_w_KP1 KP1 0 {0.15f*wscale}
C_w_KP2 KP2 0 {0.15f*wscale}
C_w_KP3 KP3 0 {0.15f*wscale}
C_w_KP4 KP4 0 {0.15f*wscale}
C_w_KP5 KP5 0 {0.15f*wscale}
C_w_KP6 KP6 0 {0.15f*wscale}
C_w_KP7 KP7 0 {0.15f*wscale}
C_w_KP8 KP8 0 {0.15f*wscale}
C_w_KP9 KP9 0 {0.15f*wscale}
C_w_KP10 KP10 0 {0.15f*wscale}
C_w_KP11 KP11 0 {0.15f*wscale}
C_w_KP12 KP12 0 {0.15f*wscale}
C_w_KP13 KP13 0 {0.15f*wscale}
C_w_KP14 KP14 0 {0.15f*wscale}
C_w_KP15 KP15 0 {0.15f*wscale}
C_w_HP1 HP1 0 {0.15f*wscale}
C_w_HP2 HP2 0 {0.15f*wscale}
C_w_HP3 HP3 0 {0.15f*wscale}
C_w_TP0_0 TP0_0 0 {0.15f*wscale}
C_w_TP0_1 TP0_1 0 {0.15f*wscale}
C_w_TP0_2 TP0_2 0 {0.15f*wscale}
C_w_TP0_3 TP0_3 0 {0.15f*wscale}
C_w_TP0_4 TP0_4 0 {0.15f*wscale}
C_w_TP0_5 TP0_5 0 {0.15f*wscale}
C_w_TP0_6 TP0_6 0 {0.15f*wscale}
C_w_TP0_7 TP0_7 0 {0.15f*wscale}
C_w_TP1_0 TP1_0 0 {0.15f*wscale}
C_w_TP1_1 TP1_1 0 {0.15f*wscale}
C_w_TP1_2 TP1_2 0 {0.15f*wscale}
C_w_TP1_3 TP1_3 0 {0.15f*wscale}
C_w_TP2_0 TP2_0 0 {0.15f*wscale}
C_w_TP2_1 TP2_1 0 {0.15f*wscale}
C_w_GN0 GN0 0 {0.15f*wscale}
C_w_GN1 GN1 0 {0.15f*wscale}
C_w_GN2 GN2 0 {0.15f*wscale}
C_w_KN0 KN0 0 {0.15f*wscale}
C_w_KN1 KN1 0 {0.15f*wscale}
C_w_KN2 KN2 0 {0.15f*wscale}
C_w_KN3 KN3 0 {0.15f*wscale}
C_w_KN4 KN4 0 {0.15f*wscale}
C_w_KN5 KN5 0 {0.15f*wscale}
C_w_KN6 KN6 0 {0.15f*wscale}
C_w_KN7 KN7 0 {0.15f*wscale}
C_w_KN8 KN8 0 {0.15f*wscale}
C_w_KN9 KN9 0 {0.15f*wscale}
C_w_KN10 KN10 0 {0.15f*wscale}
C_w_KN11 KN11 0 {0.15f*wscale}
C_w_KN12 KN12 0 {0.15f*wscale}
C_w_KN13 KN13 0 {0.15f*wscale}
C_w_KN14 KN14 0 {0.15f*wscale}
C_w_KN15 KN15 0 {0.15f*wscale}
C_w_HN1 HN1 0 {0.15f*wscale}
C_w_HN2 HN2 0 {0.15f*wscale}
C_w_HN3 HN3 0 {0.15f*wscale}
C_w_TN0_0 TN0_0 0 {0.15f*wscale}
C_w_TN0_1 TN0_1 0 {0.15f*wscale}
C_w_TN0_2 TN0_2 0 {0.15f*wscale}
C_w_TN0_3 TN0_3 0 {0.15f*wscale}
C_w_TN0_4 TN0_4 0 {0.15f*wscale}
C_w_TN0_5 TN0_5 0 {0.15f*wscale}
C_w_TN0_6 TN0_6 0 {0.15f*wscale}
C_w_TN0_7 TN0_7 0 {0.15f*wscale}
C_w_TN1_0 TN1_0 0 {0.15f*wscale}
C_w_TN1_1 TN1_1 0 {0.15f*wscale}
C_w_TN1_2 TN1_2 0 {0.15f*wscale}
C_w_TN1_3 TN1_3 0 {0.15f*wscale}
C_w_TN2_0 TN2_0 0 {0.15f*wscale}
C_w_TN2_1 TN2_1 0 {0.15f*wscale}
C_w_SREF SREF 0 {0.15f*wscale}
.ends sscmp
