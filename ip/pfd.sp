* pfd: helper-loop phase-frequency detector with a selectable dead zone.
* Two resettable flops (D high) and a delayed reset form the classic PFD.
* Every device is a FinFET line of this file, no kit cells: the kit flops'
* extracted networks dominated the whole loop's transient run time.
* The outputs keep only the part of the phase error beyond the zone:
*   UP = QA . QAS . !QB' . RSTN      DN = QB . QBS . !QA' . RSTN
* QAS is QA through an R-C delay (narrow or wide, picked by DZW) and a
* transmission-gate mux; !QB' is QB through the same inverter and an
* always-on copy of the mux without the R-C, so the zone is the R-C part
* plus one inverter (matched end-of-pulse path): width = max(0, |e| - Tdz).
* RSTN holds both outputs low while the flops clear; the flops clear on
* RST = !RSTN, one inverter later.
* Narrow delay: R into the gate of a 24-fin inverter, whose gate is the
* capacitor (a used device: no node floats; the stand-alone MOS capacitors
* of the first version, drain and source on VSS, drew "singular matrix
* ... #di" warnings), so it spreads with R (0.8-1.2) and gate capacitance.
* Wide delay: two R sections into designed capacitors {C*cscale}; it
* spreads with R*C (0.72-1.32), which the 0.45-0.9 ns window allows when
* centred (0.64 ns at tt); the narrow window (40-80 ps) does not.
* Flops: TSPC-style with a clear. X precharges while CK and the clear are
* low; CK rising with X high pulls QN low (Q high); the clear pulls X low,
* X low pulls QN high, and X stays low until CK falls, so a clock still high
* after a reset cannot set Q again. A 1-fin keeper (Q inverted back onto QN)
* holds QN, so Q never floats. From all-zero node voltages (uic) the reset
* fires within a few ps and clears both flops; the first REFCK edge starts a
* normal cycle.
* FLAG: a sticky flop S (the same cell, clocked by CKF, cleared by any UP
* or DN pulse) is 1 after a pulse; each CKF edge (REFCK through R-C and two
* inverters) loads S into a static master-slave flop (FLAG) and clears S in
* the same edge; a pulse present at the edge wins (S stays 1).
* Ports: REFCK DIVCK (full swing, rising edges compared), DZW (0: narrow
* +-40-80 ps, 1: wide +-0.45-0.9 ns), UP DN (to fllcp), FLAG, VDD, VSS.
.subckt pfd REFCK DIVCK DZW UP DN FLAG VDD VSS
* --- phase-frequency core: two resettable TSPC-style flops, D tied high ---
* X precharges while CK and RST are low; CK rising with X high pulls QN low
* (Q high); RST pulls X low, X low pulls QN high (Q low), and X stays low
* until CK falls, so a clock still high cannot set Q again. QN has a
* 1-fin keeper (Q inverted back) so no node floats while Q holds.
NFA1 FAP1X REFCK VDD VDD pmos_rvt nfin=2    $ precharge X while CK low (REF flop)
NFA2 XA RST FAP1X VDD pmos_rvt nfin=2    $ ... and clear input low
NFA3 XA RST VSS VSS nmos_rvt nfin=2    $ clear input pulls X low; X stays low until CK falls
NFA4 QAN XA VDD VDD pmos_rvt nfin=3    $ X low pulls QN high (clear), 3 fins beat the keeper
NFA5 QAN REFCK FAN2X VSS nmos_rvt nfin=3    $ CK rising with X high pulls QN low (set)
NFA6 FAN2X XA VSS VSS nmos_rvt nfin=3    $ 3 fins beat the keeper
NFA7 QAN QA VDD VDD pmos_rvt nfin=1    $ keeper: QN high while Q low (1 fin, ratioed)
NFA8 QAN QA VSS VSS nmos_rvt nfin=1    $ keeper: QN low while Q high (1 fin, ratioed)
NFA9 QA QAN VSS VSS nmos_rvt nfin=3    $ output inverter
NFA10 QA QAN VDD VDD pmos_rvt nfin=3    $ output inverter
NFB1 FBP1X DIVCK VDD VDD pmos_rvt nfin=2    $ precharge X while CK low (DIV flop, copy of FA)
NFB2 XB RST FBP1X VDD pmos_rvt nfin=2    $ ... and clear input low
NFB3 XB RST VSS VSS nmos_rvt nfin=2    $ clear input pulls X low; X stays low until CK falls
NFB4 QBN XB VDD VDD pmos_rvt nfin=3    $ X low pulls QN high (clear), 3 fins beat the keeper
NFB5 QBN DIVCK FBN2X VSS nmos_rvt nfin=3    $ CK rising with X high pulls QN low (set)
NFB6 FBN2X XB VSS VSS nmos_rvt nfin=3    $ 3 fins beat the keeper
NFB7 QBN QB VDD VDD pmos_rvt nfin=1    $ keeper: QN high while Q low (1 fin, ratioed)
NFB8 QBN QB VSS VSS nmos_rvt nfin=1    $ keeper: QN low while Q high (1 fin, ratioed)
NFB9 QB QBN VSS VSS nmos_rvt nfin=3    $ output inverter
NFB10 QB QBN VDD VDD pmos_rvt nfin=3    $ output inverter
* --- reset: NAND of QA QB, three inverters, RSTN, then RST for the flops:
*     RSTN gates UP/DN low before the flops clear ---
NRNn1 R0 QA RNX VSS nmos_rvt nfin=3    $ reset NAND, 3-fin stack
NRNn2 RNX QB VSS VSS nmos_rvt nfin=3    $ stack, 3 fins as the pull-ups
NRNp1 R0 QA VDD VDD pmos_rvt nfin=2    $ pull-up
NRNp2 R0 QB VDD VDD pmos_rvt nfin=2    $ pull-up
NR1n R1 R0 VSS VSS nmos_rvt nfin=3    $ reset delay stage
NR1p R1 R0 VDD VDD pmos_rvt nfin=3    $ reset delay stage
NR2n R2 R1 VSS VSS nmos_rvt nfin=3    $ reset delay stage
NR2p R2 R1 VDD VDD pmos_rvt nfin=3    $ reset delay stage
NR3n R3 R2 VSS VSS nmos_rvt nfin=3    $ reset delay stage
NR3p R3 R2 VDD VDD pmos_rvt nfin=3    $ reset delay stage
NR4n RSTN R3 VSS VSS nmos_rvt nfin=4    $ 4 fins: drives RST and two AND4 inputs
NR4p RSTN R3 VDD VDD pmos_rvt nfin=4    $ 4 fins: drives RST and two AND4 inputs
NRS1 RST RSTN VSS VSS nmos_rvt nfin=3     $ RST = !RSTN, 3 fins: four clear inputs per flop
NRS2 RST RSTN VDD VDD pmos_rvt nfin=3     $ RST pull-up
* --- zone select ---
NZIn DZWB DZW VSS VSS nmos_rvt nfin=1    $ static select, minimum
NZIp DZWB DZW VDD VDD pmos_rvt nfin=1    $ static select, minimum
* --- REF side delays ---
* narrow: R into the gate of a wide inverter (its gate is the C, about
* 1.7 fF): the delay spreads with R only, 0.8-1.2, and no node floats
RNA QA AN {23k*rscale}                  $ sets the narrow zone with one inverter
NNA1n ANB AN VSS VSS nmos_rvt nfin=24    $ 24 fins: its gate is the narrow delay capacitor
NNA1p ANB AN VDD VDD pmos_rvt nfin=24    $ 24 fins: its gate is the narrow delay capacitor
NNA2n AND ANB VSS VSS nmos_rvt nfin=3    $ back to true polarity
NNA2p AND ANB VDD VDD pmos_rvt nfin=3    $ back to true polarity
* wide: two R-C sections (about 0.3 ns each at tt), a restoring inverter between
RWA1 QA AW1 {61k*rscale}                $ wide section 1
CWA1 AW1 VSS {5.7f*cscale}            $ designed capacitor
NWA1n AW1B AW1 VSS VSS nmos_rvt nfin=3    $ restores the edge between sections
NWA1p AW1B AW1 VDD VDD pmos_rvt nfin=3    $ restores the edge between sections
RWA2 AW1B AW2 {61k*rscale}             $ wide section 2
CWA2 AW2 VSS {5.7f*cscale}            $ designed capacitor
NWA2n AWD AW2 VSS VSS nmos_rvt nfin=3    $ true polarity: delayed
NWA2p AWD AW2 VDD VDD pmos_rvt nfin=3    $ true polarity: delayed
NSA1 AND DZWB QAS VSS nmos_rvt nfin=2    $ mux: narrow passes while DZW low (transmission gate)
NSA2 AND DZW QAS VDD pmos_rvt nfin=2     $ mux, PMOS half
NSA3 AWD DZW QAS VSS nmos_rvt nfin=2     $ mux: wide passes while DZW high
NSA4 AWD DZWB QAS VDD pmos_rvt nfin=2    $ mux, PMOS half
* --- DIV side delays, a copy of the REF side ---
* narrow: R into the gate of a wide inverter (its gate is the C, about
* 1.7 fF): the delay spreads with R only, 0.8-1.2, and no node floats
RNB QB BN {23k*rscale}                  $ sets the narrow zone with one inverter
NNB1n BNB BN VSS VSS nmos_rvt nfin=24    $ 24 fins: its gate is the narrow delay capacitor
NNB1p BNB BN VDD VDD pmos_rvt nfin=24    $ 24 fins: its gate is the narrow delay capacitor
NNB2n BND BNB VSS VSS nmos_rvt nfin=3    $ back to true polarity
NNB2p BND BNB VDD VDD pmos_rvt nfin=3    $ back to true polarity
* wide: two R-C sections (about 0.3 ns each at tt), a restoring inverter between
RWB1 QB BW1 {61k*rscale}                $ wide section 1
CWB1 BW1 VSS {5.7f*cscale}            $ designed capacitor
NWB1n BW1B BW1 VSS VSS nmos_rvt nfin=3    $ restores the edge between sections
NWB1p BW1B BW1 VDD VDD pmos_rvt nfin=3    $ restores the edge between sections
RWB2 BW1B BW2 {61k*rscale}             $ wide section 2
CWB2 BW2 VSS {5.7f*cscale}            $ designed capacitor
NWB2n BWD BW2 VSS VSS nmos_rvt nfin=3    $ true polarity: delayed
NWB2p BWD BW2 VDD VDD pmos_rvt nfin=3    $ true polarity: delayed
NSB1 BND DZWB QBS VSS nmos_rvt nfin=2    $ mux: narrow passes while DZW low (transmission gate)
NSB2 BND DZW QBS VDD pmos_rvt nfin=2     $ mux, PMOS half
NSB3 BWD DZW QBS VSS nmos_rvt nfin=2     $ mux: wide passes while DZW high
NSB4 BWD DZWB QBS VDD pmos_rvt nfin=2    $ mux, PMOS half
* --- matched copies of the end-of-pulse path: the same inverter and an always-on
*     copy of the mux gate, so the zone is the R-C part plus one inverter ---
NAM1n QAM1 QA VSS VSS nmos_rvt nfin=3    $ matches the second narrow inverter
NAM1p QAM1 QA VDD VDD pmos_rvt nfin=3    $ matches the second narrow inverter
NAM2 QAM1 VDD QAM VSS nmos_rvt nfin=2    $ copy of the mux gate, always on
NAM3 QAM1 VSS QAM VDD pmos_rvt nfin=2    $ copy of the mux gate, always on
NBM1n QBM1 QB VSS VSS nmos_rvt nfin=3    $ matches the second narrow inverter
NBM1p QBM1 QB VDD VDD pmos_rvt nfin=3    $ matches the second narrow inverter
NBM2 QBM1 VDD QBM VSS nmos_rvt nfin=2    $ copy of the mux gate, always on
NBM3 QBM1 VSS QBM VDD pmos_rvt nfin=2    $ copy of the mux gate, always on
* --- outputs: UP = QA.QAS.!QB.RSTN, DN = QB.QBS.!QA.RSTN ---
NUPn1 UPYB QA UPX1 VSS nmos_rvt nfin=3    $ AND4 as NAND4 + inverter; 3-fin stack
NUPn2 UPX1 QAS UPX2 VSS nmos_rvt nfin=3    $ NAND4 stack
NUPn3 UPX2 QBM UPX3 VSS nmos_rvt nfin=3    $ NAND4 stack
NUPn4 UPX3 RSTN VSS VSS nmos_rvt nfin=3    $ NAND4 stack
NUPp1 UPYB QA VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NUPp2 UPYB QAS VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NUPp3 UPYB QBM VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NUPp4 UPYB RSTN VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NUPon UP UPYB VSS VSS nmos_rvt nfin=2    $ output inverter, 2 fins: drives the pump gates
NUPop UP UPYB VDD VDD pmos_rvt nfin=2    $ output inverter, 2 fins: drives the pump gates
NDNn1 DNYB QB DNX1 VSS nmos_rvt nfin=3    $ copy of the UP gate
NDNn2 DNX1 QBS DNX2 VSS nmos_rvt nfin=3    $ NAND4 stack
NDNn3 DNX2 QAM DNX3 VSS nmos_rvt nfin=3    $ NAND4 stack
NDNn4 DNX3 RSTN VSS VSS nmos_rvt nfin=3    $ NAND4 stack
NDNp1 DNYB QB VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NDNp2 DNYB QBS VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NDNp3 DNYB QAM VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NDNp4 DNYB RSTN VDD VDD pmos_rvt nfin=1    $ NAND4 pull-up, one fin each
NDNon DN DNYB VSS VSS nmos_rvt nfin=2    $ output inverter, 2 fins: drives the pump gates
NDNop DN DNYB VDD VDD pmos_rvt nfin=2    $ output inverter, 2 fins: drives the pump gates
* --- FLAG ---
NSNn1 SETN UP VSS VSS nmos_rvt nfin=1    $ low while any pulse is out
NSNn2 SETN DN VSS VSS nmos_rvt nfin=1    $ pull-down
NSNp1 SNX UP VDD VDD pmos_rvt nfin=2    $ stacked pull-up, 2 fins
NSNp2 SETN DN SNX VDD pmos_rvt nfin=2    $ stacked pull-up
* CKF = REFCK through R-C and two inverters (about 70 ps at tt): after a DN
* pulse has ended and before an UP pulse can start; tracks the zone R-C
RCF REFCK CKR {27k*rscale}                 $ flag clock delay, R-C (see the header)
CCF CKR VSS {3.7f*cscale}              $ designed capacitor
NC1n CK1 CKR VSS VSS nmos_rvt nfin=2    $ squares the ramp
NC1p CK1 CKR VDD VDD pmos_rvt nfin=2    $ squares the ramp
NC2n CKF CK1 VSS VSS nmos_rvt nfin=2    $ drives the two flag flops
NC2p CKF CK1 VDD VDD pmos_rvt nfin=2    $ drives the two flag flops
* S: the same resettable flop on CKF, cleared by SET = !SETN: SN (its QN) is 1
* after a pulse, 0 after the CKF edge; SET dominates a coincident edge
NSI1 SET SETN VSS VSS nmos_rvt nfin=2     $ SET = !SETN
NSI2 SET SETN VDD VDD pmos_rvt nfin=2     $ SET = !SETN
NFS1 FSP1X CKF VDD VDD pmos_rvt nfin=2    $ precharge X while CK low (flag sticky flop)
NFS2 XS SET FSP1X VDD pmos_rvt nfin=2    $ ... and clear input low
NFS3 XS SET VSS VSS nmos_rvt nfin=2    $ clear input pulls X low; X stays low until CK falls
NFS4 SN XS VDD VDD pmos_rvt nfin=3    $ X low pulls QN high (clear), 3 fins beat the keeper
NFS5 SN CKF FSN2X VSS nmos_rvt nfin=3    $ CK rising with X high pulls QN low (set)
NFS6 FSN2X XS VSS VSS nmos_rvt nfin=3    $ 3 fins beat the keeper
NFS7 SN SQ VDD VDD pmos_rvt nfin=1    $ keeper: QN high while Q low (1 fin, ratioed)
NFS8 SN SQ VSS VSS nmos_rvt nfin=1    $ keeper: QN low while Q high (1 fin, ratioed)
NFS9 SQ SN VSS VSS nmos_rvt nfin=1    $ output inverter
NFS10 SQ SN VDD VDD pmos_rvt nfin=1    $ output inverter
* F: static master-slave D flop (clocked inverters), D = SN, FLAG = Q
NF1 CKFB CKF VSS VSS nmos_rvt nfin=1      $ local CKF complement
NF2 CKFB CKF VDD VDD pmos_rvt nfin=1      $ local CKF complement
NF3 MB SN NF3X VSS nmos_rvt nfin=1        $ master input, on while CKF low
NF4 NF3X CKFB VSS VSS nmos_rvt nfin=1     $ master input clock
NF5 PF1X SN VDD VDD pmos_rvt nfin=1       $ master input
NF6 MB CKF PF1X VDD pmos_rvt nfin=1       $ master input clock
NF7 M MB VSS VSS nmos_rvt nfin=1          $ master inverter
NF8 M MB VDD VDD pmos_rvt nfin=1          $ master inverter
NF9 MB M NF9X VSS nmos_rvt nfin=1         $ master keeper, on while CKF high
NF10 NF9X CKF VSS VSS nmos_rvt nfin=1     $ master keeper clock
NF11 PF2X M VDD VDD pmos_rvt nfin=1       $ master keeper
NF12 MB CKFB PF2X VDD pmos_rvt nfin=1     $ master keeper clock
NF13 FS MB NF13X VSS nmos_rvt nfin=1      $ slave input, on while CKF high: FS = SN
NF14 NF13X CKF VSS VSS nmos_rvt nfin=1    $ slave input clock
NF15 PF3X MB VDD VDD pmos_rvt nfin=1      $ slave input
NF16 FS CKFB PF3X VDD pmos_rvt nfin=1     $ slave input clock
NF17 FSB FS VSS VSS nmos_rvt nfin=1       $ slave inverter
NF18 FSB FS VDD VDD pmos_rvt nfin=1       $ slave inverter
NF19 FS FSB NF19X VSS nmos_rvt nfin=1     $ slave keeper, on while CKF low
NF20 NF19X CKFB VSS VSS nmos_rvt nfin=1   $ slave keeper clock
NF21 PF4X FSB VDD VDD pmos_rvt nfin=1     $ slave keeper
NF22 FS CKF PF4X VDD pmos_rvt nfin=1      $ slave keeper clock
NF23 FLAG FSB VSS VSS nmos_rvt nfin=2     $ output inverter, 2 fins: drives the flag wire
NF24 FLAG FSB VDD VDD pmos_rvt nfin=2     $ output inverter
* --- wire loads (estimated from fanout and length, fF) ---
C_w_REFCK REFCK 0 {0.4f*wscale}
C_w_DIVCK DIVCK 0 {0.3f*wscale}
C_w_DZW DZW 0 {0.3f*wscale}
C_w_UP UP 0 {0.4f*wscale}
C_w_DN DN 0 {0.4f*wscale}
C_w_FLAG FLAG 0 {0.3f*wscale}
C_w_AN AN 0 {0.15f*wscale}
C_w_ANB ANB 0 {0.15f*wscale}
C_w_AND AND 0 {0.15f*wscale}
C_w_AW1 AW1 0 {0.15f*wscale}
C_w_AW1B AW1B 0 {0.15f*wscale}
C_w_AW2 AW2 0 {0.15f*wscale}
C_w_AWD AWD 0 {0.15f*wscale}
C_w_BN BN 0 {0.15f*wscale}
C_w_BNB BNB 0 {0.15f*wscale}
C_w_BND BND 0 {0.15f*wscale}
C_w_BW1 BW1 0 {0.15f*wscale}
C_w_BW1B BW1B 0 {0.15f*wscale}
C_w_BW2 BW2 0 {0.15f*wscale}
C_w_BWD BWD 0 {0.15f*wscale}
C_w_CK1 CK1 0 {0.15f*wscale}
C_w_CKF CKF 0 {0.3f*wscale}
C_w_CKFB CKFB 0 {0.15f*wscale}
C_w_CKR CKR 0 {0.15f*wscale}
C_w_DNX1 DNX1 0 {0.15f*wscale}
C_w_DNX2 DNX2 0 {0.15f*wscale}
C_w_DNX3 DNX3 0 {0.15f*wscale}
C_w_DNYB DNYB 0 {0.15f*wscale}
C_w_DZWB DZWB 0 {0.3f*wscale}
C_w_FAN2X FAN2X 0 {0.15f*wscale}
C_w_FAP1X FAP1X 0 {0.15f*wscale}
C_w_FBN2X FBN2X 0 {0.15f*wscale}
C_w_FBP1X FBP1X 0 {0.15f*wscale}
C_w_FS FS 0 {0.15f*wscale}
C_w_FSB FSB 0 {0.15f*wscale}
C_w_FSN2X FSN2X 0 {0.15f*wscale}
C_w_FSP1X FSP1X 0 {0.15f*wscale}
C_w_M M 0 {0.15f*wscale}
C_w_MB MB 0 {0.15f*wscale}
C_w_NF13X NF13X 0 {0.15f*wscale}
C_w_NF19X NF19X 0 {0.15f*wscale}
C_w_NF3X NF3X 0 {0.15f*wscale}
C_w_NF9X NF9X 0 {0.15f*wscale}
C_w_PF1X PF1X 0 {0.15f*wscale}
C_w_PF2X PF2X 0 {0.15f*wscale}
C_w_PF3X PF3X 0 {0.15f*wscale}
C_w_PF4X PF4X 0 {0.15f*wscale}
C_w_QA QA 0 {0.5f*wscale}
C_w_QAM QAM 0 {0.15f*wscale}
C_w_QAM1 QAM1 0 {0.15f*wscale}
C_w_QAN QAN 0 {0.15f*wscale}
C_w_QAS QAS 0 {0.15f*wscale}
C_w_QB QB 0 {0.5f*wscale}
C_w_QBM QBM 0 {0.15f*wscale}
C_w_QBM1 QBM1 0 {0.15f*wscale}
C_w_QBN QBN 0 {0.15f*wscale}
C_w_QBS QBS 0 {0.15f*wscale}
C_w_R0 R0 0 {0.15f*wscale}
C_w_R1 R1 0 {0.15f*wscale}
C_w_R2 R2 0 {0.15f*wscale}
C_w_R3 R3 0 {0.15f*wscale}
C_w_RNX RNX 0 {0.15f*wscale}
C_w_RST RST 0 {0.3f*wscale}
C_w_RSTN RSTN 0 {0.5f*wscale}
C_w_SET SET 0 {0.15f*wscale}
C_w_SETN SETN 0 {0.15f*wscale}
C_w_SN SN 0 {0.15f*wscale}
C_w_SNX SNX 0 {0.15f*wscale}
C_w_SQ SQ 0 {0.15f*wscale}
C_w_UPX1 UPX1 0 {0.15f*wscale}
C_w_UPX2 UPX2 0 {0.15f*wscale}
C_w_UPX3 UPX3 0 {0.15f*wscale}
C_w_UPYB UPYB 0 {0.15f*wscale}
C_w_XA XA 0 {0.15f*wscale}
C_w_XB XB 0 {0.15f*wscale}
C_w_XS XS 0 {0.15f*wscale}
.ends pfd
