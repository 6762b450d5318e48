* Signed threshold DAC: THR offset binary (64 = 0), T = (THR - 64) VDD/128 on VSP - VSN.
* 129-tap ladder VSS..VDD/2 (step VDD/256); VRP = tap THR, VRN = tap 128 - THR, so
* VRP - VRN = (THR - 64) VDD/128 about VDD/4. Tree muxes: monotonic by construction.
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
* --- code bits, both polarities buffered (128 switch gates a line) ---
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
* --- ladder: 128 units VSS..L128 = VDD/2, one 128-unit resistor above ---
RLT VDD L128 {345.6k*rscale}                  $ 128 units: L128 at VDD/2
RL128 L128 L127 {2.7k*rscale}                  $ unit: 700k, 1 uA in all
RL127 L127 L126 {2.7k*rscale}
RL126 L126 L125 {2.7k*rscale}
RL125 L125 L124 {2.7k*rscale}
RL124 L124 L123 {2.7k*rscale}
RL123 L123 L122 {2.7k*rscale}
RL122 L122 L121 {2.7k*rscale}
RL121 L121 L120 {2.7k*rscale}
RL120 L120 L119 {2.7k*rscale}
RL119 L119 L118 {2.7k*rscale}
RL118 L118 L117 {2.7k*rscale}
RL117 L117 L116 {2.7k*rscale}
RL116 L116 L115 {2.7k*rscale}
RL115 L115 L114 {2.7k*rscale}
RL114 L114 L113 {2.7k*rscale}
RL113 L113 L112 {2.7k*rscale}
RL112 L112 L111 {2.7k*rscale}
RL111 L111 L110 {2.7k*rscale}
RL110 L110 L109 {2.7k*rscale}
RL109 L109 L108 {2.7k*rscale}
RL108 L108 L107 {2.7k*rscale}
RL107 L107 L106 {2.7k*rscale}
RL106 L106 L105 {2.7k*rscale}
RL105 L105 L104 {2.7k*rscale}
RL104 L104 L103 {2.7k*rscale}
RL103 L103 L102 {2.7k*rscale}
RL102 L102 L101 {2.7k*rscale}
RL101 L101 L100 {2.7k*rscale}
RL100 L100 L99 {2.7k*rscale}
RL99 L99 L98 {2.7k*rscale}
RL98 L98 L97 {2.7k*rscale}
RL97 L97 L96 {2.7k*rscale}
RL96 L96 L95 {2.7k*rscale}
RL95 L95 L94 {2.7k*rscale}
RL94 L94 L93 {2.7k*rscale}
RL93 L93 L92 {2.7k*rscale}
RL92 L92 L91 {2.7k*rscale}
RL91 L91 L90 {2.7k*rscale}
RL90 L90 L89 {2.7k*rscale}
RL89 L89 L88 {2.7k*rscale}
RL88 L88 L87 {2.7k*rscale}
RL87 L87 L86 {2.7k*rscale}
RL86 L86 L85 {2.7k*rscale}
RL85 L85 L84 {2.7k*rscale}
RL84 L84 L83 {2.7k*rscale}
RL83 L83 L82 {2.7k*rscale}
RL82 L82 L81 {2.7k*rscale}
RL81 L81 L80 {2.7k*rscale}
RL80 L80 L79 {2.7k*rscale}
RL79 L79 L78 {2.7k*rscale}
RL78 L78 L77 {2.7k*rscale}
RL77 L77 L76 {2.7k*rscale}
RL76 L76 L75 {2.7k*rscale}
RL75 L75 L74 {2.7k*rscale}
RL74 L74 L73 {2.7k*rscale}
RL73 L73 L72 {2.7k*rscale}
RL72 L72 L71 {2.7k*rscale}
RL71 L71 L70 {2.7k*rscale}
RL70 L70 L69 {2.7k*rscale}
RL69 L69 L68 {2.7k*rscale}
RL68 L68 L67 {2.7k*rscale}
RL67 L67 L66 {2.7k*rscale}
RL66 L66 L65 {2.7k*rscale}
RL65 L65 L64 {2.7k*rscale}
RL64 L64 L63 {2.7k*rscale}
RL63 L63 L62 {2.7k*rscale}
RL62 L62 L61 {2.7k*rscale}
RL61 L61 L60 {2.7k*rscale}
RL60 L60 L59 {2.7k*rscale}
RL59 L59 L58 {2.7k*rscale}
RL58 L58 L57 {2.7k*rscale}
RL57 L57 L56 {2.7k*rscale}
RL56 L56 L55 {2.7k*rscale}
RL55 L55 L54 {2.7k*rscale}
RL54 L54 L53 {2.7k*rscale}
RL53 L53 L52 {2.7k*rscale}
RL52 L52 L51 {2.7k*rscale}
RL51 L51 L50 {2.7k*rscale}
RL50 L50 L49 {2.7k*rscale}
RL49 L49 L48 {2.7k*rscale}
RL48 L48 L47 {2.7k*rscale}
RL47 L47 L46 {2.7k*rscale}
RL46 L46 L45 {2.7k*rscale}
RL45 L45 L44 {2.7k*rscale}
RL44 L44 L43 {2.7k*rscale}
RL43 L43 L42 {2.7k*rscale}
RL42 L42 L41 {2.7k*rscale}
RL41 L41 L40 {2.7k*rscale}
RL40 L40 L39 {2.7k*rscale}
RL39 L39 L38 {2.7k*rscale}
RL38 L38 L37 {2.7k*rscale}
RL37 L37 L36 {2.7k*rscale}
RL36 L36 L35 {2.7k*rscale}
RL35 L35 L34 {2.7k*rscale}
RL34 L34 L33 {2.7k*rscale}
RL33 L33 L32 {2.7k*rscale}
RL32 L32 L31 {2.7k*rscale}
RL31 L31 L30 {2.7k*rscale}
RL30 L30 L29 {2.7k*rscale}
RL29 L29 L28 {2.7k*rscale}
RL28 L28 L27 {2.7k*rscale}
RL27 L27 L26 {2.7k*rscale}
RL26 L26 L25 {2.7k*rscale}
RL25 L25 L24 {2.7k*rscale}
RL24 L24 L23 {2.7k*rscale}
RL23 L23 L22 {2.7k*rscale}
RL22 L22 L21 {2.7k*rscale}
RL21 L21 L20 {2.7k*rscale}
RL20 L20 L19 {2.7k*rscale}
RL19 L19 L18 {2.7k*rscale}
RL18 L18 L17 {2.7k*rscale}
RL17 L17 L16 {2.7k*rscale}
RL16 L16 L15 {2.7k*rscale}
RL15 L15 L14 {2.7k*rscale}
RL14 L14 L13 {2.7k*rscale}
RL13 L13 L12 {2.7k*rscale}
RL12 L12 L11 {2.7k*rscale}
RL11 L11 L10 {2.7k*rscale}
RL10 L10 L9 {2.7k*rscale}
RL9 L9 L8 {2.7k*rscale}
RL8 L8 L7 {2.7k*rscale}
RL7 L7 L6 {2.7k*rscale}
RL6 L6 L5 {2.7k*rscale}
RL5 L5 L4 {2.7k*rscale}
RL4 L4 L3 {2.7k*rscale}
RL3 L3 L2 {2.7k*rscale}
RL2 L2 L1 {2.7k*rscale}
RL1 L1 VSS {2.7k*rscale}
CCM L64 VSS {10f*cscale}                      $ S's reference, VDD/4; holds against the kick
* --- VRP tree: tap THR ---
NP0_0A P0_0 B0N VSS VSS nmos_lvt nfin=1  $ 1 fin: no current, off leakage small
NP0_0B P0_0 B0P L1 VSS nmos_lvt nfin=1
NP0_1A P0_1 B0N L2 VSS nmos_lvt nfin=1
NP0_1B P0_1 B0P L3 VSS nmos_lvt nfin=1
NP0_2A P0_2 B0N L4 VSS nmos_lvt nfin=1
NP0_2B P0_2 B0P L5 VSS nmos_lvt nfin=1
NP0_3A P0_3 B0N L6 VSS nmos_lvt nfin=1
NP0_3B P0_3 B0P L7 VSS nmos_lvt nfin=1
NP0_4A P0_4 B0N L8 VSS nmos_lvt nfin=1
NP0_4B P0_4 B0P L9 VSS nmos_lvt nfin=1
NP0_5A P0_5 B0N L10 VSS nmos_lvt nfin=1
NP0_5B P0_5 B0P L11 VSS nmos_lvt nfin=1
NP0_6A P0_6 B0N L12 VSS nmos_lvt nfin=1
NP0_6B P0_6 B0P L13 VSS nmos_lvt nfin=1
NP0_7A P0_7 B0N L14 VSS nmos_lvt nfin=1
NP0_7B P0_7 B0P L15 VSS nmos_lvt nfin=1
NP0_8A P0_8 B0N L16 VSS nmos_lvt nfin=1
NP0_8B P0_8 B0P L17 VSS nmos_lvt nfin=1
NP0_9A P0_9 B0N L18 VSS nmos_lvt nfin=1
NP0_9B P0_9 B0P L19 VSS nmos_lvt nfin=1
NP0_10A P0_10 B0N L20 VSS nmos_lvt nfin=1
NP0_10B P0_10 B0P L21 VSS nmos_lvt nfin=1
NP0_11A P0_11 B0N L22 VSS nmos_lvt nfin=1
NP0_11B P0_11 B0P L23 VSS nmos_lvt nfin=1
NP0_12A P0_12 B0N L24 VSS nmos_lvt nfin=1
NP0_12B P0_12 B0P L25 VSS nmos_lvt nfin=1
NP0_13A P0_13 B0N L26 VSS nmos_lvt nfin=1
NP0_13B P0_13 B0P L27 VSS nmos_lvt nfin=1
NP0_14A P0_14 B0N L28 VSS nmos_lvt nfin=1
NP0_14B P0_14 B0P L29 VSS nmos_lvt nfin=1
NP0_15A P0_15 B0N L30 VSS nmos_lvt nfin=1
NP0_15B P0_15 B0P L31 VSS nmos_lvt nfin=1
NP0_16A P0_16 B0N L32 VSS nmos_lvt nfin=1
NP0_16B P0_16 B0P L33 VSS nmos_lvt nfin=1
NP0_17A P0_17 B0N L34 VSS nmos_lvt nfin=1
NP0_17B P0_17 B0P L35 VSS nmos_lvt nfin=1
NP0_18A P0_18 B0N L36 VSS nmos_lvt nfin=1
NP0_18B P0_18 B0P L37 VSS nmos_lvt nfin=1
NP0_19A P0_19 B0N L38 VSS nmos_lvt nfin=1
NP0_19B P0_19 B0P L39 VSS nmos_lvt nfin=1
NP0_20A P0_20 B0N L40 VSS nmos_lvt nfin=1
NP0_20B P0_20 B0P L41 VSS nmos_lvt nfin=1
NP0_21A P0_21 B0N L42 VSS nmos_lvt nfin=1
NP0_21B P0_21 B0P L43 VSS nmos_lvt nfin=1
NP0_22A P0_22 B0N L44 VSS nmos_lvt nfin=1
NP0_22B P0_22 B0P L45 VSS nmos_lvt nfin=1
NP0_23A P0_23 B0N L46 VSS nmos_lvt nfin=1
NP0_23B P0_23 B0P L47 VSS nmos_lvt nfin=1
NP0_24A P0_24 B0N L48 VSS nmos_lvt nfin=1
NP0_24B P0_24 B0P L49 VSS nmos_lvt nfin=1
NP0_25A P0_25 B0N L50 VSS nmos_lvt nfin=1
NP0_25B P0_25 B0P L51 VSS nmos_lvt nfin=1
NP0_26A P0_26 B0N L52 VSS nmos_lvt nfin=1
NP0_26B P0_26 B0P L53 VSS nmos_lvt nfin=1
NP0_27A P0_27 B0N L54 VSS nmos_lvt nfin=1
NP0_27B P0_27 B0P L55 VSS nmos_lvt nfin=1
NP0_28A P0_28 B0N L56 VSS nmos_lvt nfin=1
NP0_28B P0_28 B0P L57 VSS nmos_lvt nfin=1
NP0_29A P0_29 B0N L58 VSS nmos_lvt nfin=1
NP0_29B P0_29 B0P L59 VSS nmos_lvt nfin=1
NP0_30A P0_30 B0N L60 VSS nmos_lvt nfin=1
NP0_30B P0_30 B0P L61 VSS nmos_lvt nfin=1
NP0_31A P0_31 B0N L62 VSS nmos_lvt nfin=1
NP0_31B P0_31 B0P L63 VSS nmos_lvt nfin=1
NP0_32A P0_32 B0N L64 VSS nmos_lvt nfin=1
NP0_32B P0_32 B0P L65 VSS nmos_lvt nfin=1
NP0_33A P0_33 B0N L66 VSS nmos_lvt nfin=1
NP0_33B P0_33 B0P L67 VSS nmos_lvt nfin=1
NP0_34A P0_34 B0N L68 VSS nmos_lvt nfin=1
NP0_34B P0_34 B0P L69 VSS nmos_lvt nfin=1
NP0_35A P0_35 B0N L70 VSS nmos_lvt nfin=1
NP0_35B P0_35 B0P L71 VSS nmos_lvt nfin=1
NP0_36A P0_36 B0N L72 VSS nmos_lvt nfin=1
NP0_36B P0_36 B0P L73 VSS nmos_lvt nfin=1
NP0_37A P0_37 B0N L74 VSS nmos_lvt nfin=1
NP0_37B P0_37 B0P L75 VSS nmos_lvt nfin=1
NP0_38A P0_38 B0N L76 VSS nmos_lvt nfin=1
NP0_38B P0_38 B0P L77 VSS nmos_lvt nfin=1
NP0_39A P0_39 B0N L78 VSS nmos_lvt nfin=1
NP0_39B P0_39 B0P L79 VSS nmos_lvt nfin=1
NP0_40A P0_40 B0N L80 VSS nmos_lvt nfin=1
NP0_40B P0_40 B0P L81 VSS nmos_lvt nfin=1
NP0_41A P0_41 B0N L82 VSS nmos_lvt nfin=1
NP0_41B P0_41 B0P L83 VSS nmos_lvt nfin=1
NP0_42A P0_42 B0N L84 VSS nmos_lvt nfin=1
NP0_42B P0_42 B0P L85 VSS nmos_lvt nfin=1
NP0_43A P0_43 B0N L86 VSS nmos_lvt nfin=1
NP0_43B P0_43 B0P L87 VSS nmos_lvt nfin=1
NP0_44A P0_44 B0N L88 VSS nmos_lvt nfin=1
NP0_44B P0_44 B0P L89 VSS nmos_lvt nfin=1
NP0_45A P0_45 B0N L90 VSS nmos_lvt nfin=1
NP0_45B P0_45 B0P L91 VSS nmos_lvt nfin=1
NP0_46A P0_46 B0N L92 VSS nmos_lvt nfin=1
NP0_46B P0_46 B0P L93 VSS nmos_lvt nfin=1
NP0_47A P0_47 B0N L94 VSS nmos_lvt nfin=1
NP0_47B P0_47 B0P L95 VSS nmos_lvt nfin=1
NP0_48A P0_48 B0N L96 VSS nmos_lvt nfin=1
NP0_48B P0_48 B0P L97 VSS nmos_lvt nfin=1
NP0_49A P0_49 B0N L98 VSS nmos_lvt nfin=1
NP0_49B P0_49 B0P L99 VSS nmos_lvt nfin=1
NP0_50A P0_50 B0N L100 VSS nmos_lvt nfin=1
NP0_50B P0_50 B0P L101 VSS nmos_lvt nfin=1
NP0_51A P0_51 B0N L102 VSS nmos_lvt nfin=1
NP0_51B P0_51 B0P L103 VSS nmos_lvt nfin=1
NP0_52A P0_52 B0N L104 VSS nmos_lvt nfin=1
NP0_52B P0_52 B0P L105 VSS nmos_lvt nfin=1
NP0_53A P0_53 B0N L106 VSS nmos_lvt nfin=1
NP0_53B P0_53 B0P L107 VSS nmos_lvt nfin=1
NP0_54A P0_54 B0N L108 VSS nmos_lvt nfin=1
NP0_54B P0_54 B0P L109 VSS nmos_lvt nfin=1
NP0_55A P0_55 B0N L110 VSS nmos_lvt nfin=1
NP0_55B P0_55 B0P L111 VSS nmos_lvt nfin=1
NP0_56A P0_56 B0N L112 VSS nmos_lvt nfin=1
NP0_56B P0_56 B0P L113 VSS nmos_lvt nfin=1
NP0_57A P0_57 B0N L114 VSS nmos_lvt nfin=1
NP0_57B P0_57 B0P L115 VSS nmos_lvt nfin=1
NP0_58A P0_58 B0N L116 VSS nmos_lvt nfin=1
NP0_58B P0_58 B0P L117 VSS nmos_lvt nfin=1
NP0_59A P0_59 B0N L118 VSS nmos_lvt nfin=1
NP0_59B P0_59 B0P L119 VSS nmos_lvt nfin=1
NP0_60A P0_60 B0N L120 VSS nmos_lvt nfin=1
NP0_60B P0_60 B0P L121 VSS nmos_lvt nfin=1
NP0_61A P0_61 B0N L122 VSS nmos_lvt nfin=1
NP0_61B P0_61 B0P L123 VSS nmos_lvt nfin=1
NP0_62A P0_62 B0N L124 VSS nmos_lvt nfin=1
NP0_62B P0_62 B0P L125 VSS nmos_lvt nfin=1
NP0_63A P0_63 B0N L126 VSS nmos_lvt nfin=1
NP0_63B P0_63 B0P L127 VSS nmos_lvt nfin=1
NP1_0A P1_0 B1N P0_0 VSS nmos_lvt nfin=1
NP1_0B P1_0 B1P P0_1 VSS nmos_lvt nfin=1
NP1_1A P1_1 B1N P0_2 VSS nmos_lvt nfin=1
NP1_1B P1_1 B1P P0_3 VSS nmos_lvt nfin=1
NP1_2A P1_2 B1N P0_4 VSS nmos_lvt nfin=1
NP1_2B P1_2 B1P P0_5 VSS nmos_lvt nfin=1
NP1_3A P1_3 B1N P0_6 VSS nmos_lvt nfin=1
NP1_3B P1_3 B1P P0_7 VSS nmos_lvt nfin=1
NP1_4A P1_4 B1N P0_8 VSS nmos_lvt nfin=1
NP1_4B P1_4 B1P P0_9 VSS nmos_lvt nfin=1
NP1_5A P1_5 B1N P0_10 VSS nmos_lvt nfin=1
NP1_5B P1_5 B1P P0_11 VSS nmos_lvt nfin=1
NP1_6A P1_6 B1N P0_12 VSS nmos_lvt nfin=1
NP1_6B P1_6 B1P P0_13 VSS nmos_lvt nfin=1
NP1_7A P1_7 B1N P0_14 VSS nmos_lvt nfin=1
NP1_7B P1_7 B1P P0_15 VSS nmos_lvt nfin=1
NP1_8A P1_8 B1N P0_16 VSS nmos_lvt nfin=1
NP1_8B P1_8 B1P P0_17 VSS nmos_lvt nfin=1
NP1_9A P1_9 B1N P0_18 VSS nmos_lvt nfin=1
NP1_9B P1_9 B1P P0_19 VSS nmos_lvt nfin=1
NP1_10A P1_10 B1N P0_20 VSS nmos_lvt nfin=1
NP1_10B P1_10 B1P P0_21 VSS nmos_lvt nfin=1
NP1_11A P1_11 B1N P0_22 VSS nmos_lvt nfin=1
NP1_11B P1_11 B1P P0_23 VSS nmos_lvt nfin=1
NP1_12A P1_12 B1N P0_24 VSS nmos_lvt nfin=1
NP1_12B P1_12 B1P P0_25 VSS nmos_lvt nfin=1
NP1_13A P1_13 B1N P0_26 VSS nmos_lvt nfin=1
NP1_13B P1_13 B1P P0_27 VSS nmos_lvt nfin=1
NP1_14A P1_14 B1N P0_28 VSS nmos_lvt nfin=1
NP1_14B P1_14 B1P P0_29 VSS nmos_lvt nfin=1
NP1_15A P1_15 B1N P0_30 VSS nmos_lvt nfin=1
NP1_15B P1_15 B1P P0_31 VSS nmos_lvt nfin=1
NP1_16A P1_16 B1N P0_32 VSS nmos_lvt nfin=1
NP1_16B P1_16 B1P P0_33 VSS nmos_lvt nfin=1
NP1_17A P1_17 B1N P0_34 VSS nmos_lvt nfin=1
NP1_17B P1_17 B1P P0_35 VSS nmos_lvt nfin=1
NP1_18A P1_18 B1N P0_36 VSS nmos_lvt nfin=1
NP1_18B P1_18 B1P P0_37 VSS nmos_lvt nfin=1
NP1_19A P1_19 B1N P0_38 VSS nmos_lvt nfin=1
NP1_19B P1_19 B1P P0_39 VSS nmos_lvt nfin=1
NP1_20A P1_20 B1N P0_40 VSS nmos_lvt nfin=1
NP1_20B P1_20 B1P P0_41 VSS nmos_lvt nfin=1
NP1_21A P1_21 B1N P0_42 VSS nmos_lvt nfin=1
NP1_21B P1_21 B1P P0_43 VSS nmos_lvt nfin=1
NP1_22A P1_22 B1N P0_44 VSS nmos_lvt nfin=1
NP1_22B P1_22 B1P P0_45 VSS nmos_lvt nfin=1
NP1_23A P1_23 B1N P0_46 VSS nmos_lvt nfin=1
NP1_23B P1_23 B1P P0_47 VSS nmos_lvt nfin=1
NP1_24A P1_24 B1N P0_48 VSS nmos_lvt nfin=1
NP1_24B P1_24 B1P P0_49 VSS nmos_lvt nfin=1
NP1_25A P1_25 B1N P0_50 VSS nmos_lvt nfin=1
NP1_25B P1_25 B1P P0_51 VSS nmos_lvt nfin=1
NP1_26A P1_26 B1N P0_52 VSS nmos_lvt nfin=1
NP1_26B P1_26 B1P P0_53 VSS nmos_lvt nfin=1
NP1_27A P1_27 B1N P0_54 VSS nmos_lvt nfin=1
NP1_27B P1_27 B1P P0_55 VSS nmos_lvt nfin=1
NP1_28A P1_28 B1N P0_56 VSS nmos_lvt nfin=1
NP1_28B P1_28 B1P P0_57 VSS nmos_lvt nfin=1
NP1_29A P1_29 B1N P0_58 VSS nmos_lvt nfin=1
NP1_29B P1_29 B1P P0_59 VSS nmos_lvt nfin=1
NP1_30A P1_30 B1N P0_60 VSS nmos_lvt nfin=1
NP1_30B P1_30 B1P P0_61 VSS nmos_lvt nfin=1
NP1_31A P1_31 B1N P0_62 VSS nmos_lvt nfin=1
NP1_31B P1_31 B1P P0_63 VSS nmos_lvt nfin=1
NP2_0A P2_0 B2N P1_0 VSS nmos_lvt nfin=1
NP2_0B P2_0 B2P P1_1 VSS nmos_lvt nfin=1
NP2_1A P2_1 B2N P1_2 VSS nmos_lvt nfin=1
NP2_1B P2_1 B2P P1_3 VSS nmos_lvt nfin=1
NP2_2A P2_2 B2N P1_4 VSS nmos_lvt nfin=1
NP2_2B P2_2 B2P P1_5 VSS nmos_lvt nfin=1
NP2_3A P2_3 B2N P1_6 VSS nmos_lvt nfin=1
NP2_3B P2_3 B2P P1_7 VSS nmos_lvt nfin=1
NP2_4A P2_4 B2N P1_8 VSS nmos_lvt nfin=1
NP2_4B P2_4 B2P P1_9 VSS nmos_lvt nfin=1
NP2_5A P2_5 B2N P1_10 VSS nmos_lvt nfin=1
NP2_5B P2_5 B2P P1_11 VSS nmos_lvt nfin=1
NP2_6A P2_6 B2N P1_12 VSS nmos_lvt nfin=1
NP2_6B P2_6 B2P P1_13 VSS nmos_lvt nfin=1
NP2_7A P2_7 B2N P1_14 VSS nmos_lvt nfin=1
NP2_7B P2_7 B2P P1_15 VSS nmos_lvt nfin=1
NP2_8A P2_8 B2N P1_16 VSS nmos_lvt nfin=1
NP2_8B P2_8 B2P P1_17 VSS nmos_lvt nfin=1
NP2_9A P2_9 B2N P1_18 VSS nmos_lvt nfin=1
NP2_9B P2_9 B2P P1_19 VSS nmos_lvt nfin=1
NP2_10A P2_10 B2N P1_20 VSS nmos_lvt nfin=1
NP2_10B P2_10 B2P P1_21 VSS nmos_lvt nfin=1
NP2_11A P2_11 B2N P1_22 VSS nmos_lvt nfin=1
NP2_11B P2_11 B2P P1_23 VSS nmos_lvt nfin=1
NP2_12A P2_12 B2N P1_24 VSS nmos_lvt nfin=1
NP2_12B P2_12 B2P P1_25 VSS nmos_lvt nfin=1
NP2_13A P2_13 B2N P1_26 VSS nmos_lvt nfin=1
NP2_13B P2_13 B2P P1_27 VSS nmos_lvt nfin=1
NP2_14A P2_14 B2N P1_28 VSS nmos_lvt nfin=1
NP2_14B P2_14 B2P P1_29 VSS nmos_lvt nfin=1
NP2_15A P2_15 B2N P1_30 VSS nmos_lvt nfin=1
NP2_15B P2_15 B2P P1_31 VSS nmos_lvt nfin=1
NP3_0A P3_0 B3N P2_0 VSS nmos_lvt nfin=1
NP3_0B P3_0 B3P P2_1 VSS nmos_lvt nfin=1
NP3_1A P3_1 B3N P2_2 VSS nmos_lvt nfin=1
NP3_1B P3_1 B3P P2_3 VSS nmos_lvt nfin=1
NP3_2A P3_2 B3N P2_4 VSS nmos_lvt nfin=1
NP3_2B P3_2 B3P P2_5 VSS nmos_lvt nfin=1
NP3_3A P3_3 B3N P2_6 VSS nmos_lvt nfin=1
NP3_3B P3_3 B3P P2_7 VSS nmos_lvt nfin=1
NP3_4A P3_4 B3N P2_8 VSS nmos_lvt nfin=1
NP3_4B P3_4 B3P P2_9 VSS nmos_lvt nfin=1
NP3_5A P3_5 B3N P2_10 VSS nmos_lvt nfin=1
NP3_5B P3_5 B3P P2_11 VSS nmos_lvt nfin=1
NP3_6A P3_6 B3N P2_12 VSS nmos_lvt nfin=1
NP3_6B P3_6 B3P P2_13 VSS nmos_lvt nfin=1
NP3_7A P3_7 B3N P2_14 VSS nmos_lvt nfin=1
NP3_7B P3_7 B3P P2_15 VSS nmos_lvt nfin=1
NP4_0A P4_0 B4N P3_0 VSS nmos_lvt nfin=1
NP4_0B P4_0 B4P P3_1 VSS nmos_lvt nfin=1
NP4_1A P4_1 B4N P3_2 VSS nmos_lvt nfin=1
NP4_1B P4_1 B4P P3_3 VSS nmos_lvt nfin=1
NP4_2A P4_2 B4N P3_4 VSS nmos_lvt nfin=1
NP4_2B P4_2 B4P P3_5 VSS nmos_lvt nfin=1
NP4_3A P4_3 B4N P3_6 VSS nmos_lvt nfin=1
NP4_3B P4_3 B4P P3_7 VSS nmos_lvt nfin=1
NP5_0A P5_0 B5N P4_0 VSS nmos_lvt nfin=1
NP5_0B P5_0 B5P P4_1 VSS nmos_lvt nfin=1
NP5_1A P5_1 B5N P4_2 VSS nmos_lvt nfin=1
NP5_1B P5_1 B5P P4_3 VSS nmos_lvt nfin=1
NP6_0A VRP B6N P5_0 VSS nmos_lvt nfin=1
NP6_0B VRP B6P P5_1 VSS nmos_lvt nfin=1
* --- VRN tree: tap 128 - THR ---
NN0_0A N0_0 B0N L128 VSS nmos_lvt nfin=1  $ 1 fin: no current, off leakage small
NN0_0B N0_0 B0P L127 VSS nmos_lvt nfin=1
NN0_1A N0_1 B0N L126 VSS nmos_lvt nfin=1
NN0_1B N0_1 B0P L125 VSS nmos_lvt nfin=1
NN0_2A N0_2 B0N L124 VSS nmos_lvt nfin=1
NN0_2B N0_2 B0P L123 VSS nmos_lvt nfin=1
NN0_3A N0_3 B0N L122 VSS nmos_lvt nfin=1
NN0_3B N0_3 B0P L121 VSS nmos_lvt nfin=1
NN0_4A N0_4 B0N L120 VSS nmos_lvt nfin=1
NN0_4B N0_4 B0P L119 VSS nmos_lvt nfin=1
NN0_5A N0_5 B0N L118 VSS nmos_lvt nfin=1
NN0_5B N0_5 B0P L117 VSS nmos_lvt nfin=1
NN0_6A N0_6 B0N L116 VSS nmos_lvt nfin=1
NN0_6B N0_6 B0P L115 VSS nmos_lvt nfin=1
NN0_7A N0_7 B0N L114 VSS nmos_lvt nfin=1
NN0_7B N0_7 B0P L113 VSS nmos_lvt nfin=1
NN0_8A N0_8 B0N L112 VSS nmos_lvt nfin=1
NN0_8B N0_8 B0P L111 VSS nmos_lvt nfin=1
NN0_9A N0_9 B0N L110 VSS nmos_lvt nfin=1
NN0_9B N0_9 B0P L109 VSS nmos_lvt nfin=1
NN0_10A N0_10 B0N L108 VSS nmos_lvt nfin=1
NN0_10B N0_10 B0P L107 VSS nmos_lvt nfin=1
NN0_11A N0_11 B0N L106 VSS nmos_lvt nfin=1
NN0_11B N0_11 B0P L105 VSS nmos_lvt nfin=1
NN0_12A N0_12 B0N L104 VSS nmos_lvt nfin=1
NN0_12B N0_12 B0P L103 VSS nmos_lvt nfin=1
NN0_13A N0_13 B0N L102 VSS nmos_lvt nfin=1
NN0_13B N0_13 B0P L101 VSS nmos_lvt nfin=1
NN0_14A N0_14 B0N L100 VSS nmos_lvt nfin=1
NN0_14B N0_14 B0P L99 VSS nmos_lvt nfin=1
NN0_15A N0_15 B0N L98 VSS nmos_lvt nfin=1
NN0_15B N0_15 B0P L97 VSS nmos_lvt nfin=1
NN0_16A N0_16 B0N L96 VSS nmos_lvt nfin=1
NN0_16B N0_16 B0P L95 VSS nmos_lvt nfin=1
NN0_17A N0_17 B0N L94 VSS nmos_lvt nfin=1
NN0_17B N0_17 B0P L93 VSS nmos_lvt nfin=1
NN0_18A N0_18 B0N L92 VSS nmos_lvt nfin=1
NN0_18B N0_18 B0P L91 VSS nmos_lvt nfin=1
NN0_19A N0_19 B0N L90 VSS nmos_lvt nfin=1
NN0_19B N0_19 B0P L89 VSS nmos_lvt nfin=1
NN0_20A N0_20 B0N L88 VSS nmos_lvt nfin=1
NN0_20B N0_20 B0P L87 VSS nmos_lvt nfin=1
NN0_21A N0_21 B0N L86 VSS nmos_lvt nfin=1
NN0_21B N0_21 B0P L85 VSS nmos_lvt nfin=1
NN0_22A N0_22 B0N L84 VSS nmos_lvt nfin=1
NN0_22B N0_22 B0P L83 VSS nmos_lvt nfin=1
NN0_23A N0_23 B0N L82 VSS nmos_lvt nfin=1
NN0_23B N0_23 B0P L81 VSS nmos_lvt nfin=1
NN0_24A N0_24 B0N L80 VSS nmos_lvt nfin=1
NN0_24B N0_24 B0P L79 VSS nmos_lvt nfin=1
NN0_25A N0_25 B0N L78 VSS nmos_lvt nfin=1
NN0_25B N0_25 B0P L77 VSS nmos_lvt nfin=1
NN0_26A N0_26 B0N L76 VSS nmos_lvt nfin=1
NN0_26B N0_26 B0P L75 VSS nmos_lvt nfin=1
NN0_27A N0_27 B0N L74 VSS nmos_lvt nfin=1
NN0_27B N0_27 B0P L73 VSS nmos_lvt nfin=1
NN0_28A N0_28 B0N L72 VSS nmos_lvt nfin=1
NN0_28B N0_28 B0P L71 VSS nmos_lvt nfin=1
NN0_29A N0_29 B0N L70 VSS nmos_lvt nfin=1
NN0_29B N0_29 B0P L69 VSS nmos_lvt nfin=1
NN0_30A N0_30 B0N L68 VSS nmos_lvt nfin=1
NN0_30B N0_30 B0P L67 VSS nmos_lvt nfin=1
NN0_31A N0_31 B0N L66 VSS nmos_lvt nfin=1
NN0_31B N0_31 B0P L65 VSS nmos_lvt nfin=1
NN0_32A N0_32 B0N L64 VSS nmos_lvt nfin=1
NN0_32B N0_32 B0P L63 VSS nmos_lvt nfin=1
NN0_33A N0_33 B0N L62 VSS nmos_lvt nfin=1
NN0_33B N0_33 B0P L61 VSS nmos_lvt nfin=1
NN0_34A N0_34 B0N L60 VSS nmos_lvt nfin=1
NN0_34B N0_34 B0P L59 VSS nmos_lvt nfin=1
NN0_35A N0_35 B0N L58 VSS nmos_lvt nfin=1
NN0_35B N0_35 B0P L57 VSS nmos_lvt nfin=1
NN0_36A N0_36 B0N L56 VSS nmos_lvt nfin=1
NN0_36B N0_36 B0P L55 VSS nmos_lvt nfin=1
NN0_37A N0_37 B0N L54 VSS nmos_lvt nfin=1
NN0_37B N0_37 B0P L53 VSS nmos_lvt nfin=1
NN0_38A N0_38 B0N L52 VSS nmos_lvt nfin=1
NN0_38B N0_38 B0P L51 VSS nmos_lvt nfin=1
NN0_39A N0_39 B0N L50 VSS nmos_lvt nfin=1
NN0_39B N0_39 B0P L49 VSS nmos_lvt nfin=1
NN0_40A N0_40 B0N L48 VSS nmos_lvt nfin=1
NN0_40B N0_40 B0P L47 VSS nmos_lvt nfin=1
NN0_41A N0_41 B0N L46 VSS nmos_lvt nfin=1
NN0_41B N0_41 B0P L45 VSS nmos_lvt nfin=1
NN0_42A N0_42 B0N L44 VSS nmos_lvt nfin=1
NN0_42B N0_42 B0P L43 VSS nmos_lvt nfin=1
NN0_43A N0_43 B0N L42 VSS nmos_lvt nfin=1
NN0_43B N0_43 B0P L41 VSS nmos_lvt nfin=1
NN0_44A N0_44 B0N L40 VSS nmos_lvt nfin=1
NN0_44B N0_44 B0P L39 VSS nmos_lvt nfin=1
NN0_45A N0_45 B0N L38 VSS nmos_lvt nfin=1
NN0_45B N0_45 B0P L37 VSS nmos_lvt nfin=1
NN0_46A N0_46 B0N L36 VSS nmos_lvt nfin=1
NN0_46B N0_46 B0P L35 VSS nmos_lvt nfin=1
NN0_47A N0_47 B0N L34 VSS nmos_lvt nfin=1
NN0_47B N0_47 B0P L33 VSS nmos_lvt nfin=1
NN0_48A N0_48 B0N L32 VSS nmos_lvt nfin=1
NN0_48B N0_48 B0P L31 VSS nmos_lvt nfin=1
NN0_49A N0_49 B0N L30 VSS nmos_lvt nfin=1
NN0_49B N0_49 B0P L29 VSS nmos_lvt nfin=1
NN0_50A N0_50 B0N L28 VSS nmos_lvt nfin=1
NN0_50B N0_50 B0P L27 VSS nmos_lvt nfin=1
NN0_51A N0_51 B0N L26 VSS nmos_lvt nfin=1
NN0_51B N0_51 B0P L25 VSS nmos_lvt nfin=1
NN0_52A N0_52 B0N L24 VSS nmos_lvt nfin=1
NN0_52B N0_52 B0P L23 VSS nmos_lvt nfin=1
NN0_53A N0_53 B0N L22 VSS nmos_lvt nfin=1
NN0_53B N0_53 B0P L21 VSS nmos_lvt nfin=1
NN0_54A N0_54 B0N L20 VSS nmos_lvt nfin=1
NN0_54B N0_54 B0P L19 VSS nmos_lvt nfin=1
NN0_55A N0_55 B0N L18 VSS nmos_lvt nfin=1
NN0_55B N0_55 B0P L17 VSS nmos_lvt nfin=1
NN0_56A N0_56 B0N L16 VSS nmos_lvt nfin=1
NN0_56B N0_56 B0P L15 VSS nmos_lvt nfin=1
NN0_57A N0_57 B0N L14 VSS nmos_lvt nfin=1
NN0_57B N0_57 B0P L13 VSS nmos_lvt nfin=1
NN0_58A N0_58 B0N L12 VSS nmos_lvt nfin=1
NN0_58B N0_58 B0P L11 VSS nmos_lvt nfin=1
NN0_59A N0_59 B0N L10 VSS nmos_lvt nfin=1
NN0_59B N0_59 B0P L9 VSS nmos_lvt nfin=1
NN0_60A N0_60 B0N L8 VSS nmos_lvt nfin=1
NN0_60B N0_60 B0P L7 VSS nmos_lvt nfin=1
NN0_61A N0_61 B0N L6 VSS nmos_lvt nfin=1
NN0_61B N0_61 B0P L5 VSS nmos_lvt nfin=1
NN0_62A N0_62 B0N L4 VSS nmos_lvt nfin=1
NN0_62B N0_62 B0P L3 VSS nmos_lvt nfin=1
NN0_63A N0_63 B0N L2 VSS nmos_lvt nfin=1
NN0_63B N0_63 B0P L1 VSS nmos_lvt nfin=1
NN1_0A N1_0 B1N N0_0 VSS nmos_lvt nfin=1
NN1_0B N1_0 B1P N0_1 VSS nmos_lvt nfin=1
NN1_1A N1_1 B1N N0_2 VSS nmos_lvt nfin=1
NN1_1B N1_1 B1P N0_3 VSS nmos_lvt nfin=1
NN1_2A N1_2 B1N N0_4 VSS nmos_lvt nfin=1
NN1_2B N1_2 B1P N0_5 VSS nmos_lvt nfin=1
NN1_3A N1_3 B1N N0_6 VSS nmos_lvt nfin=1
NN1_3B N1_3 B1P N0_7 VSS nmos_lvt nfin=1
NN1_4A N1_4 B1N N0_8 VSS nmos_lvt nfin=1
NN1_4B N1_4 B1P N0_9 VSS nmos_lvt nfin=1
NN1_5A N1_5 B1N N0_10 VSS nmos_lvt nfin=1
NN1_5B N1_5 B1P N0_11 VSS nmos_lvt nfin=1
NN1_6A N1_6 B1N N0_12 VSS nmos_lvt nfin=1
NN1_6B N1_6 B1P N0_13 VSS nmos_lvt nfin=1
NN1_7A N1_7 B1N N0_14 VSS nmos_lvt nfin=1
NN1_7B N1_7 B1P N0_15 VSS nmos_lvt nfin=1
NN1_8A N1_8 B1N N0_16 VSS nmos_lvt nfin=1
NN1_8B N1_8 B1P N0_17 VSS nmos_lvt nfin=1
NN1_9A N1_9 B1N N0_18 VSS nmos_lvt nfin=1
NN1_9B N1_9 B1P N0_19 VSS nmos_lvt nfin=1
NN1_10A N1_10 B1N N0_20 VSS nmos_lvt nfin=1
NN1_10B N1_10 B1P N0_21 VSS nmos_lvt nfin=1
NN1_11A N1_11 B1N N0_22 VSS nmos_lvt nfin=1
NN1_11B N1_11 B1P N0_23 VSS nmos_lvt nfin=1
NN1_12A N1_12 B1N N0_24 VSS nmos_lvt nfin=1
NN1_12B N1_12 B1P N0_25 VSS nmos_lvt nfin=1
NN1_13A N1_13 B1N N0_26 VSS nmos_lvt nfin=1
NN1_13B N1_13 B1P N0_27 VSS nmos_lvt nfin=1
NN1_14A N1_14 B1N N0_28 VSS nmos_lvt nfin=1
NN1_14B N1_14 B1P N0_29 VSS nmos_lvt nfin=1
NN1_15A N1_15 B1N N0_30 VSS nmos_lvt nfin=1
NN1_15B N1_15 B1P N0_31 VSS nmos_lvt nfin=1
NN1_16A N1_16 B1N N0_32 VSS nmos_lvt nfin=1
NN1_16B N1_16 B1P N0_33 VSS nmos_lvt nfin=1
NN1_17A N1_17 B1N N0_34 VSS nmos_lvt nfin=1
NN1_17B N1_17 B1P N0_35 VSS nmos_lvt nfin=1
NN1_18A N1_18 B1N N0_36 VSS nmos_lvt nfin=1
NN1_18B N1_18 B1P N0_37 VSS nmos_lvt nfin=1
NN1_19A N1_19 B1N N0_38 VSS nmos_lvt nfin=1
NN1_19B N1_19 B1P N0_39 VSS nmos_lvt nfin=1
NN1_20A N1_20 B1N N0_40 VSS nmos_lvt nfin=1
NN1_20B N1_20 B1P N0_41 VSS nmos_lvt nfin=1
NN1_21A N1_21 B1N N0_42 VSS nmos_lvt nfin=1
NN1_21B N1_21 B1P N0_43 VSS nmos_lvt nfin=1
NN1_22A N1_22 B1N N0_44 VSS nmos_lvt nfin=1
NN1_22B N1_22 B1P N0_45 VSS nmos_lvt nfin=1
NN1_23A N1_23 B1N N0_46 VSS nmos_lvt nfin=1
NN1_23B N1_23 B1P N0_47 VSS nmos_lvt nfin=1
NN1_24A N1_24 B1N N0_48 VSS nmos_lvt nfin=1
NN1_24B N1_24 B1P N0_49 VSS nmos_lvt nfin=1
NN1_25A N1_25 B1N N0_50 VSS nmos_lvt nfin=1
NN1_25B N1_25 B1P N0_51 VSS nmos_lvt nfin=1
NN1_26A N1_26 B1N N0_52 VSS nmos_lvt nfin=1
NN1_26B N1_26 B1P N0_53 VSS nmos_lvt nfin=1
NN1_27A N1_27 B1N N0_54 VSS nmos_lvt nfin=1
NN1_27B N1_27 B1P N0_55 VSS nmos_lvt nfin=1
NN1_28A N1_28 B1N N0_56 VSS nmos_lvt nfin=1
NN1_28B N1_28 B1P N0_57 VSS nmos_lvt nfin=1
NN1_29A N1_29 B1N N0_58 VSS nmos_lvt nfin=1
NN1_29B N1_29 B1P N0_59 VSS nmos_lvt nfin=1
NN1_30A N1_30 B1N N0_60 VSS nmos_lvt nfin=1
NN1_30B N1_30 B1P N0_61 VSS nmos_lvt nfin=1
NN1_31A N1_31 B1N N0_62 VSS nmos_lvt nfin=1
NN1_31B N1_31 B1P N0_63 VSS nmos_lvt nfin=1
NN2_0A N2_0 B2N N1_0 VSS nmos_lvt nfin=1
NN2_0B N2_0 B2P N1_1 VSS nmos_lvt nfin=1
NN2_1A N2_1 B2N N1_2 VSS nmos_lvt nfin=1
NN2_1B N2_1 B2P N1_3 VSS nmos_lvt nfin=1
NN2_2A N2_2 B2N N1_4 VSS nmos_lvt nfin=1
NN2_2B N2_2 B2P N1_5 VSS nmos_lvt nfin=1
NN2_3A N2_3 B2N N1_6 VSS nmos_lvt nfin=1
NN2_3B N2_3 B2P N1_7 VSS nmos_lvt nfin=1
NN2_4A N2_4 B2N N1_8 VSS nmos_lvt nfin=1
NN2_4B N2_4 B2P N1_9 VSS nmos_lvt nfin=1
NN2_5A N2_5 B2N N1_10 VSS nmos_lvt nfin=1
NN2_5B N2_5 B2P N1_11 VSS nmos_lvt nfin=1
NN2_6A N2_6 B2N N1_12 VSS nmos_lvt nfin=1
NN2_6B N2_6 B2P N1_13 VSS nmos_lvt nfin=1
NN2_7A N2_7 B2N N1_14 VSS nmos_lvt nfin=1
NN2_7B N2_7 B2P N1_15 VSS nmos_lvt nfin=1
NN2_8A N2_8 B2N N1_16 VSS nmos_lvt nfin=1
NN2_8B N2_8 B2P N1_17 VSS nmos_lvt nfin=1
NN2_9A N2_9 B2N N1_18 VSS nmos_lvt nfin=1
NN2_9B N2_9 B2P N1_19 VSS nmos_lvt nfin=1
NN2_10A N2_10 B2N N1_20 VSS nmos_lvt nfin=1
NN2_10B N2_10 B2P N1_21 VSS nmos_lvt nfin=1
NN2_11A N2_11 B2N N1_22 VSS nmos_lvt nfin=1
NN2_11B N2_11 B2P N1_23 VSS nmos_lvt nfin=1
NN2_12A N2_12 B2N N1_24 VSS nmos_lvt nfin=1
NN2_12B N2_12 B2P N1_25 VSS nmos_lvt nfin=1
NN2_13A N2_13 B2N N1_26 VSS nmos_lvt nfin=1
NN2_13B N2_13 B2P N1_27 VSS nmos_lvt nfin=1
NN2_14A N2_14 B2N N1_28 VSS nmos_lvt nfin=1
NN2_14B N2_14 B2P N1_29 VSS nmos_lvt nfin=1
NN2_15A N2_15 B2N N1_30 VSS nmos_lvt nfin=1
NN2_15B N2_15 B2P N1_31 VSS nmos_lvt nfin=1
NN3_0A N3_0 B3N N2_0 VSS nmos_lvt nfin=1
NN3_0B N3_0 B3P N2_1 VSS nmos_lvt nfin=1
NN3_1A N3_1 B3N N2_2 VSS nmos_lvt nfin=1
NN3_1B N3_1 B3P N2_3 VSS nmos_lvt nfin=1
NN3_2A N3_2 B3N N2_4 VSS nmos_lvt nfin=1
NN3_2B N3_2 B3P N2_5 VSS nmos_lvt nfin=1
NN3_3A N3_3 B3N N2_6 VSS nmos_lvt nfin=1
NN3_3B N3_3 B3P N2_7 VSS nmos_lvt nfin=1
NN3_4A N3_4 B3N N2_8 VSS nmos_lvt nfin=1
NN3_4B N3_4 B3P N2_9 VSS nmos_lvt nfin=1
NN3_5A N3_5 B3N N2_10 VSS nmos_lvt nfin=1
NN3_5B N3_5 B3P N2_11 VSS nmos_lvt nfin=1
NN3_6A N3_6 B3N N2_12 VSS nmos_lvt nfin=1
NN3_6B N3_6 B3P N2_13 VSS nmos_lvt nfin=1
NN3_7A N3_7 B3N N2_14 VSS nmos_lvt nfin=1
NN3_7B N3_7 B3P N2_15 VSS nmos_lvt nfin=1
NN4_0A N4_0 B4N N3_0 VSS nmos_lvt nfin=1
NN4_0B N4_0 B4P N3_1 VSS nmos_lvt nfin=1
NN4_1A N4_1 B4N N3_2 VSS nmos_lvt nfin=1
NN4_1B N4_1 B4P N3_3 VSS nmos_lvt nfin=1
NN4_2A N4_2 B4N N3_4 VSS nmos_lvt nfin=1
NN4_2B N4_2 B4P N3_5 VSS nmos_lvt nfin=1
NN4_3A N4_3 B4N N3_6 VSS nmos_lvt nfin=1
NN4_3B N4_3 B4P N3_7 VSS nmos_lvt nfin=1
NN5_0A N5_0 B5N N4_0 VSS nmos_lvt nfin=1
NN5_0B N5_0 B5P N4_1 VSS nmos_lvt nfin=1
NN5_1A N5_1 B5N N4_2 VSS nmos_lvt nfin=1
NN5_1B N5_1 B5P N4_3 VSS nmos_lvt nfin=1
NN6_0A VRN B6N N5_0 VSS nmos_lvt nfin=1
NN6_0B VRN B6P N5_1 VSS nmos_lvt nfin=1
CRP VRP VSS {10f*cscale}                      $ about the holds: kick alike on both pairs
CRN VRN VSS {10f*cscale}                      $ same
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
NI3S PS L64 TS VDD pmos_lvt nfin=2          $ reference pair, equal to the signal pair
NI4S QS L64 TS VDD pmos_lvt nfin=2          $ reference pair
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
C_w_L128 L128 0 {0.15f*wscale}
C_w_L127 L127 0 {0.15f*wscale}
C_w_L126 L126 0 {0.15f*wscale}
C_w_L125 L125 0 {0.15f*wscale}
C_w_L124 L124 0 {0.15f*wscale}
C_w_L123 L123 0 {0.15f*wscale}
C_w_L122 L122 0 {0.15f*wscale}
C_w_L121 L121 0 {0.15f*wscale}
C_w_L120 L120 0 {0.15f*wscale}
C_w_L119 L119 0 {0.15f*wscale}
C_w_L118 L118 0 {0.15f*wscale}
C_w_L117 L117 0 {0.15f*wscale}
C_w_L116 L116 0 {0.15f*wscale}
C_w_L115 L115 0 {0.15f*wscale}
C_w_L114 L114 0 {0.15f*wscale}
C_w_L113 L113 0 {0.15f*wscale}
C_w_L112 L112 0 {0.15f*wscale}
C_w_L111 L111 0 {0.15f*wscale}
C_w_L110 L110 0 {0.15f*wscale}
C_w_L109 L109 0 {0.15f*wscale}
C_w_L108 L108 0 {0.15f*wscale}
C_w_L107 L107 0 {0.15f*wscale}
C_w_L106 L106 0 {0.15f*wscale}
C_w_L105 L105 0 {0.15f*wscale}
C_w_L104 L104 0 {0.15f*wscale}
C_w_L103 L103 0 {0.15f*wscale}
C_w_L102 L102 0 {0.15f*wscale}
C_w_L101 L101 0 {0.15f*wscale}
C_w_L100 L100 0 {0.15f*wscale}
C_w_L99 L99 0 {0.15f*wscale}
C_w_L98 L98 0 {0.15f*wscale}
C_w_L97 L97 0 {0.15f*wscale}
C_w_L96 L96 0 {0.15f*wscale}
C_w_L95 L95 0 {0.15f*wscale}
C_w_L94 L94 0 {0.15f*wscale}
C_w_L93 L93 0 {0.15f*wscale}
C_w_L92 L92 0 {0.15f*wscale}
C_w_L91 L91 0 {0.15f*wscale}
C_w_L90 L90 0 {0.15f*wscale}
C_w_L89 L89 0 {0.15f*wscale}
C_w_L88 L88 0 {0.15f*wscale}
C_w_L87 L87 0 {0.15f*wscale}
C_w_L86 L86 0 {0.15f*wscale}
C_w_L85 L85 0 {0.15f*wscale}
C_w_L84 L84 0 {0.15f*wscale}
C_w_L83 L83 0 {0.15f*wscale}
C_w_L82 L82 0 {0.15f*wscale}
C_w_L81 L81 0 {0.15f*wscale}
C_w_L80 L80 0 {0.15f*wscale}
C_w_L79 L79 0 {0.15f*wscale}
C_w_L78 L78 0 {0.15f*wscale}
C_w_L77 L77 0 {0.15f*wscale}
C_w_L76 L76 0 {0.15f*wscale}
C_w_L75 L75 0 {0.15f*wscale}
C_w_L74 L74 0 {0.15f*wscale}
C_w_L73 L73 0 {0.15f*wscale}
C_w_L72 L72 0 {0.15f*wscale}
C_w_L71 L71 0 {0.15f*wscale}
C_w_L70 L70 0 {0.15f*wscale}
C_w_L69 L69 0 {0.15f*wscale}
C_w_L68 L68 0 {0.15f*wscale}
C_w_L67 L67 0 {0.15f*wscale}
C_w_L66 L66 0 {0.15f*wscale}
C_w_L65 L65 0 {0.15f*wscale}
C_w_L64 L64 0 {0.15f*wscale}
C_w_L63 L63 0 {0.15f*wscale}
C_w_L62 L62 0 {0.15f*wscale}
C_w_L61 L61 0 {0.15f*wscale}
C_w_L60 L60 0 {0.15f*wscale}
C_w_L59 L59 0 {0.15f*wscale}
C_w_L58 L58 0 {0.15f*wscale}
C_w_L57 L57 0 {0.15f*wscale}
C_w_L56 L56 0 {0.15f*wscale}
C_w_L55 L55 0 {0.15f*wscale}
C_w_L54 L54 0 {0.15f*wscale}
C_w_L53 L53 0 {0.15f*wscale}
C_w_L52 L52 0 {0.15f*wscale}
C_w_L51 L51 0 {0.15f*wscale}
C_w_L50 L50 0 {0.15f*wscale}
C_w_L49 L49 0 {0.15f*wscale}
C_w_L48 L48 0 {0.15f*wscale}
C_w_L47 L47 0 {0.15f*wscale}
C_w_L46 L46 0 {0.15f*wscale}
C_w_L45 L45 0 {0.15f*wscale}
C_w_L44 L44 0 {0.15f*wscale}
C_w_L43 L43 0 {0.15f*wscale}
C_w_L42 L42 0 {0.15f*wscale}
C_w_L41 L41 0 {0.15f*wscale}
C_w_L40 L40 0 {0.15f*wscale}
C_w_L39 L39 0 {0.15f*wscale}
C_w_L38 L38 0 {0.15f*wscale}
C_w_L37 L37 0 {0.15f*wscale}
C_w_L36 L36 0 {0.15f*wscale}
C_w_L35 L35 0 {0.15f*wscale}
C_w_L34 L34 0 {0.15f*wscale}
C_w_L33 L33 0 {0.15f*wscale}
C_w_L32 L32 0 {0.15f*wscale}
C_w_L31 L31 0 {0.15f*wscale}
C_w_L30 L30 0 {0.15f*wscale}
C_w_L29 L29 0 {0.15f*wscale}
C_w_L28 L28 0 {0.15f*wscale}
C_w_L27 L27 0 {0.15f*wscale}
C_w_L26 L26 0 {0.15f*wscale}
C_w_L25 L25 0 {0.15f*wscale}
C_w_L24 L24 0 {0.15f*wscale}
C_w_L23 L23 0 {0.15f*wscale}
C_w_L22 L22 0 {0.15f*wscale}
C_w_L21 L21 0 {0.15f*wscale}
C_w_L20 L20 0 {0.15f*wscale}
C_w_L19 L19 0 {0.15f*wscale}
C_w_L18 L18 0 {0.15f*wscale}
C_w_L17 L17 0 {0.15f*wscale}
C_w_L16 L16 0 {0.15f*wscale}
C_w_L15 L15 0 {0.15f*wscale}
C_w_L14 L14 0 {0.15f*wscale}
C_w_L13 L13 0 {0.15f*wscale}
C_w_L12 L12 0 {0.15f*wscale}
C_w_L11 L11 0 {0.15f*wscale}
C_w_L10 L10 0 {0.15f*wscale}
C_w_L9 L9 0 {0.15f*wscale}
C_w_L8 L8 0 {0.15f*wscale}
C_w_L7 L7 0 {0.15f*wscale}
C_w_L6 L6 0 {0.15f*wscale}
C_w_L5 L5 0 {0.15f*wscale}
C_w_L4 L4 0 {0.15f*wscale}
C_w_L3 L3 0 {0.15f*wscale}
C_w_L2 L2 0 {0.15f*wscale}
C_w_L1 L1 0 {0.15f*wscale}
C_w_P0_0 P0_0 0 {0.15f*wscale}
C_w_P0_1 P0_1 0 {0.15f*wscale}
C_w_P0_2 P0_2 0 {0.15f*wscale}
C_w_P0_3 P0_3 0 {0.15f*wscale}
C_w_P0_4 P0_4 0 {0.15f*wscale}
C_w_P0_5 P0_5 0 {0.15f*wscale}
C_w_P0_6 P0_6 0 {0.15f*wscale}
C_w_P0_7 P0_7 0 {0.15f*wscale}
C_w_P0_8 P0_8 0 {0.15f*wscale}
C_w_P0_9 P0_9 0 {0.15f*wscale}
C_w_P0_10 P0_10 0 {0.15f*wscale}
C_w_P0_11 P0_11 0 {0.15f*wscale}
C_w_P0_12 P0_12 0 {0.15f*wscale}
C_w_P0_13 P0_13 0 {0.15f*wscale}
C_w_P0_14 P0_14 0 {0.15f*wscale}
C_w_P0_15 P0_15 0 {0.15f*wscale}
C_w_P0_16 P0_16 0 {0.15f*wscale}
C_w_P0_17 P0_17 0 {0.15f*wscale}
C_w_P0_18 P0_18 0 {0.15f*wscale}
C_w_P0_19 P0_19 0 {0.15f*wscale}
C_w_P0_20 P0_20 0 {0.15f*wscale}
C_w_P0_21 P0_21 0 {0.15f*wscale}
C_w_P0_22 P0_22 0 {0.15f*wscale}
C_w_P0_23 P0_23 0 {0.15f*wscale}
C_w_P0_24 P0_24 0 {0.15f*wscale}
C_w_P0_25 P0_25 0 {0.15f*wscale}
C_w_P0_26 P0_26 0 {0.15f*wscale}
C_w_P0_27 P0_27 0 {0.15f*wscale}
C_w_P0_28 P0_28 0 {0.15f*wscale}
C_w_P0_29 P0_29 0 {0.15f*wscale}
C_w_P0_30 P0_30 0 {0.15f*wscale}
C_w_P0_31 P0_31 0 {0.15f*wscale}
C_w_P0_32 P0_32 0 {0.15f*wscale}
C_w_P0_33 P0_33 0 {0.15f*wscale}
C_w_P0_34 P0_34 0 {0.15f*wscale}
C_w_P0_35 P0_35 0 {0.15f*wscale}
C_w_P0_36 P0_36 0 {0.15f*wscale}
C_w_P0_37 P0_37 0 {0.15f*wscale}
C_w_P0_38 P0_38 0 {0.15f*wscale}
C_w_P0_39 P0_39 0 {0.15f*wscale}
C_w_P0_40 P0_40 0 {0.15f*wscale}
C_w_P0_41 P0_41 0 {0.15f*wscale}
C_w_P0_42 P0_42 0 {0.15f*wscale}
C_w_P0_43 P0_43 0 {0.15f*wscale}
C_w_P0_44 P0_44 0 {0.15f*wscale}
C_w_P0_45 P0_45 0 {0.15f*wscale}
C_w_P0_46 P0_46 0 {0.15f*wscale}
C_w_P0_47 P0_47 0 {0.15f*wscale}
C_w_P0_48 P0_48 0 {0.15f*wscale}
C_w_P0_49 P0_49 0 {0.15f*wscale}
C_w_P0_50 P0_50 0 {0.15f*wscale}
C_w_P0_51 P0_51 0 {0.15f*wscale}
C_w_P0_52 P0_52 0 {0.15f*wscale}
C_w_P0_53 P0_53 0 {0.15f*wscale}
C_w_P0_54 P0_54 0 {0.15f*wscale}
C_w_P0_55 P0_55 0 {0.15f*wscale}
C_w_P0_56 P0_56 0 {0.15f*wscale}
C_w_P0_57 P0_57 0 {0.15f*wscale}
C_w_P0_58 P0_58 0 {0.15f*wscale}
C_w_P0_59 P0_59 0 {0.15f*wscale}
C_w_P0_60 P0_60 0 {0.15f*wscale}
C_w_P0_61 P0_61 0 {0.15f*wscale}
C_w_P0_62 P0_62 0 {0.15f*wscale}
C_w_P0_63 P0_63 0 {0.15f*wscale}
C_w_P1_0 P1_0 0 {0.15f*wscale}
C_w_P1_1 P1_1 0 {0.15f*wscale}
C_w_P1_2 P1_2 0 {0.15f*wscale}
C_w_P1_3 P1_3 0 {0.15f*wscale}
C_w_P1_4 P1_4 0 {0.15f*wscale}
C_w_P1_5 P1_5 0 {0.15f*wscale}
C_w_P1_6 P1_6 0 {0.15f*wscale}
C_w_P1_7 P1_7 0 {0.15f*wscale}
C_w_P1_8 P1_8 0 {0.15f*wscale}
C_w_P1_9 P1_9 0 {0.15f*wscale}
C_w_P1_10 P1_10 0 {0.15f*wscale}
C_w_P1_11 P1_11 0 {0.15f*wscale}
C_w_P1_12 P1_12 0 {0.15f*wscale}
C_w_P1_13 P1_13 0 {0.15f*wscale}
C_w_P1_14 P1_14 0 {0.15f*wscale}
C_w_P1_15 P1_15 0 {0.15f*wscale}
C_w_P1_16 P1_16 0 {0.15f*wscale}
C_w_P1_17 P1_17 0 {0.15f*wscale}
C_w_P1_18 P1_18 0 {0.15f*wscale}
C_w_P1_19 P1_19 0 {0.15f*wscale}
C_w_P1_20 P1_20 0 {0.15f*wscale}
C_w_P1_21 P1_21 0 {0.15f*wscale}
C_w_P1_22 P1_22 0 {0.15f*wscale}
C_w_P1_23 P1_23 0 {0.15f*wscale}
C_w_P1_24 P1_24 0 {0.15f*wscale}
C_w_P1_25 P1_25 0 {0.15f*wscale}
C_w_P1_26 P1_26 0 {0.15f*wscale}
C_w_P1_27 P1_27 0 {0.15f*wscale}
C_w_P1_28 P1_28 0 {0.15f*wscale}
C_w_P1_29 P1_29 0 {0.15f*wscale}
C_w_P1_30 P1_30 0 {0.15f*wscale}
C_w_P1_31 P1_31 0 {0.15f*wscale}
C_w_P2_0 P2_0 0 {0.15f*wscale}
C_w_P2_1 P2_1 0 {0.15f*wscale}
C_w_P2_2 P2_2 0 {0.15f*wscale}
C_w_P2_3 P2_3 0 {0.15f*wscale}
C_w_P2_4 P2_4 0 {0.15f*wscale}
C_w_P2_5 P2_5 0 {0.15f*wscale}
C_w_P2_6 P2_6 0 {0.15f*wscale}
C_w_P2_7 P2_7 0 {0.15f*wscale}
C_w_P2_8 P2_8 0 {0.15f*wscale}
C_w_P2_9 P2_9 0 {0.15f*wscale}
C_w_P2_10 P2_10 0 {0.15f*wscale}
C_w_P2_11 P2_11 0 {0.15f*wscale}
C_w_P2_12 P2_12 0 {0.15f*wscale}
C_w_P2_13 P2_13 0 {0.15f*wscale}
C_w_P2_14 P2_14 0 {0.15f*wscale}
C_w_P2_15 P2_15 0 {0.15f*wscale}
C_w_P3_0 P3_0 0 {0.15f*wscale}
C_w_P3_1 P3_1 0 {0.15f*wscale}
C_w_P3_2 P3_2 0 {0.15f*wscale}
C_w_P3_3 P3_3 0 {0.15f*wscale}
C_w_P3_4 P3_4 0 {0.15f*wscale}
C_w_P3_5 P3_5 0 {0.15f*wscale}
C_w_P3_6 P3_6 0 {0.15f*wscale}
C_w_P3_7 P3_7 0 {0.15f*wscale}
C_w_P4_0 P4_0 0 {0.15f*wscale}
C_w_P4_1 P4_1 0 {0.15f*wscale}
C_w_P4_2 P4_2 0 {0.15f*wscale}
C_w_P4_3 P4_3 0 {0.15f*wscale}
C_w_P5_0 P5_0 0 {0.15f*wscale}
C_w_P5_1 P5_1 0 {0.15f*wscale}
C_w_N0_0 N0_0 0 {0.15f*wscale}
C_w_N0_1 N0_1 0 {0.15f*wscale}
C_w_N0_2 N0_2 0 {0.15f*wscale}
C_w_N0_3 N0_3 0 {0.15f*wscale}
C_w_N0_4 N0_4 0 {0.15f*wscale}
C_w_N0_5 N0_5 0 {0.15f*wscale}
C_w_N0_6 N0_6 0 {0.15f*wscale}
C_w_N0_7 N0_7 0 {0.15f*wscale}
C_w_N0_8 N0_8 0 {0.15f*wscale}
C_w_N0_9 N0_9 0 {0.15f*wscale}
C_w_N0_10 N0_10 0 {0.15f*wscale}
C_w_N0_11 N0_11 0 {0.15f*wscale}
C_w_N0_12 N0_12 0 {0.15f*wscale}
C_w_N0_13 N0_13 0 {0.15f*wscale}
C_w_N0_14 N0_14 0 {0.15f*wscale}
C_w_N0_15 N0_15 0 {0.15f*wscale}
C_w_N0_16 N0_16 0 {0.15f*wscale}
C_w_N0_17 N0_17 0 {0.15f*wscale}
C_w_N0_18 N0_18 0 {0.15f*wscale}
C_w_N0_19 N0_19 0 {0.15f*wscale}
C_w_N0_20 N0_20 0 {0.15f*wscale}
C_w_N0_21 N0_21 0 {0.15f*wscale}
C_w_N0_22 N0_22 0 {0.15f*wscale}
C_w_N0_23 N0_23 0 {0.15f*wscale}
C_w_N0_24 N0_24 0 {0.15f*wscale}
C_w_N0_25 N0_25 0 {0.15f*wscale}
C_w_N0_26 N0_26 0 {0.15f*wscale}
C_w_N0_27 N0_27 0 {0.15f*wscale}
C_w_N0_28 N0_28 0 {0.15f*wscale}
C_w_N0_29 N0_29 0 {0.15f*wscale}
C_w_N0_30 N0_30 0 {0.15f*wscale}
C_w_N0_31 N0_31 0 {0.15f*wscale}
C_w_N0_32 N0_32 0 {0.15f*wscale}
C_w_N0_33 N0_33 0 {0.15f*wscale}
C_w_N0_34 N0_34 0 {0.15f*wscale}
C_w_N0_35 N0_35 0 {0.15f*wscale}
C_w_N0_36 N0_36 0 {0.15f*wscale}
C_w_N0_37 N0_37 0 {0.15f*wscale}
C_w_N0_38 N0_38 0 {0.15f*wscale}
C_w_N0_39 N0_39 0 {0.15f*wscale}
C_w_N0_40 N0_40 0 {0.15f*wscale}
C_w_N0_41 N0_41 0 {0.15f*wscale}
C_w_N0_42 N0_42 0 {0.15f*wscale}
C_w_N0_43 N0_43 0 {0.15f*wscale}
C_w_N0_44 N0_44 0 {0.15f*wscale}
C_w_N0_45 N0_45 0 {0.15f*wscale}
C_w_N0_46 N0_46 0 {0.15f*wscale}
C_w_N0_47 N0_47 0 {0.15f*wscale}
C_w_N0_48 N0_48 0 {0.15f*wscale}
C_w_N0_49 N0_49 0 {0.15f*wscale}
C_w_N0_50 N0_50 0 {0.15f*wscale}
C_w_N0_51 N0_51 0 {0.15f*wscale}
C_w_N0_52 N0_52 0 {0.15f*wscale}
C_w_N0_53 N0_53 0 {0.15f*wscale}
C_w_N0_54 N0_54 0 {0.15f*wscale}
C_w_N0_55 N0_55 0 {0.15f*wscale}
C_w_N0_56 N0_56 0 {0.15f*wscale}
C_w_N0_57 N0_57 0 {0.15f*wscale}
C_w_N0_58 N0_58 0 {0.15f*wscale}
C_w_N0_59 N0_59 0 {0.15f*wscale}
C_w_N0_60 N0_60 0 {0.15f*wscale}
C_w_N0_61 N0_61 0 {0.15f*wscale}
C_w_N0_62 N0_62 0 {0.15f*wscale}
C_w_N0_63 N0_63 0 {0.15f*wscale}
C_w_N1_0 N1_0 0 {0.15f*wscale}
C_w_N1_1 N1_1 0 {0.15f*wscale}
C_w_N1_2 N1_2 0 {0.15f*wscale}
C_w_N1_3 N1_3 0 {0.15f*wscale}
C_w_N1_4 N1_4 0 {0.15f*wscale}
C_w_N1_5 N1_5 0 {0.15f*wscale}
C_w_N1_6 N1_6 0 {0.15f*wscale}
C_w_N1_7 N1_7 0 {0.15f*wscale}
C_w_N1_8 N1_8 0 {0.15f*wscale}
C_w_N1_9 N1_9 0 {0.15f*wscale}
C_w_N1_10 N1_10 0 {0.15f*wscale}
C_w_N1_11 N1_11 0 {0.15f*wscale}
C_w_N1_12 N1_12 0 {0.15f*wscale}
C_w_N1_13 N1_13 0 {0.15f*wscale}
C_w_N1_14 N1_14 0 {0.15f*wscale}
C_w_N1_15 N1_15 0 {0.15f*wscale}
C_w_N1_16 N1_16 0 {0.15f*wscale}
C_w_N1_17 N1_17 0 {0.15f*wscale}
C_w_N1_18 N1_18 0 {0.15f*wscale}
C_w_N1_19 N1_19 0 {0.15f*wscale}
C_w_N1_20 N1_20 0 {0.15f*wscale}
C_w_N1_21 N1_21 0 {0.15f*wscale}
C_w_N1_22 N1_22 0 {0.15f*wscale}
C_w_N1_23 N1_23 0 {0.15f*wscale}
C_w_N1_24 N1_24 0 {0.15f*wscale}
C_w_N1_25 N1_25 0 {0.15f*wscale}
C_w_N1_26 N1_26 0 {0.15f*wscale}
C_w_N1_27 N1_27 0 {0.15f*wscale}
C_w_N1_28 N1_28 0 {0.15f*wscale}
C_w_N1_29 N1_29 0 {0.15f*wscale}
C_w_N1_30 N1_30 0 {0.15f*wscale}
C_w_N1_31 N1_31 0 {0.15f*wscale}
C_w_N2_0 N2_0 0 {0.15f*wscale}
C_w_N2_1 N2_1 0 {0.15f*wscale}
C_w_N2_2 N2_2 0 {0.15f*wscale}
C_w_N2_3 N2_3 0 {0.15f*wscale}
C_w_N2_4 N2_4 0 {0.15f*wscale}
C_w_N2_5 N2_5 0 {0.15f*wscale}
C_w_N2_6 N2_6 0 {0.15f*wscale}
C_w_N2_7 N2_7 0 {0.15f*wscale}
C_w_N2_8 N2_8 0 {0.15f*wscale}
C_w_N2_9 N2_9 0 {0.15f*wscale}
C_w_N2_10 N2_10 0 {0.15f*wscale}
C_w_N2_11 N2_11 0 {0.15f*wscale}
C_w_N2_12 N2_12 0 {0.15f*wscale}
C_w_N2_13 N2_13 0 {0.15f*wscale}
C_w_N2_14 N2_14 0 {0.15f*wscale}
C_w_N2_15 N2_15 0 {0.15f*wscale}
C_w_N3_0 N3_0 0 {0.15f*wscale}
C_w_N3_1 N3_1 0 {0.15f*wscale}
C_w_N3_2 N3_2 0 {0.15f*wscale}
C_w_N3_3 N3_3 0 {0.15f*wscale}
C_w_N3_4 N3_4 0 {0.15f*wscale}
C_w_N3_5 N3_5 0 {0.15f*wscale}
C_w_N3_6 N3_6 0 {0.15f*wscale}
C_w_N3_7 N3_7 0 {0.15f*wscale}
C_w_N4_0 N4_0 0 {0.15f*wscale}
C_w_N4_1 N4_1 0 {0.15f*wscale}
C_w_N4_2 N4_2 0 {0.15f*wscale}
C_w_N4_3 N4_3 0 {0.15f*wscale}
C_w_N5_0 N5_0 0 {0.15f*wscale}
C_w_N5_1 N5_1 0 {0.15f*wscale}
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
.ends sscmp
