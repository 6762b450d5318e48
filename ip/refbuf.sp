* refbuf: 250 MHz reference buffer and sampling-pulse generator
* REF   reference in, 0..VDD square wave behind the source's 200 ohm
* SMP   sampling pulse, 40-80 ps, on REF's rising edge (sspd switch gates)
* SMPB  complement for sspd's dummy switches, break-before-make against SMP
* CK    divbuf's full-swing ring clock, 3-4 GHz
* PEN   pump enable: high for one CK period from the first CK rise after SMP's fall,
*       so its duty is 1/N (two kit flip-flops; PEN = q1 AND NOT q2, no race at either edge)
* REFCK full-swing reference clock (PFD, vmon, logic)
.subckt refbuf REF CK SMP SMPB PEN REFCK VDD VSS
* --- input: DC-coupled inverter (REF is full swing); the AC-coupled self-biased version
*     left ngspice without an operating point (doc/notes/sampler.md, F1)
Nin0n ea REF VSS VSS nmos_lvt nfin=2   ; 2 fins: ~0.5 fF on REF, 200 ohm x ~1 fF << 25 ps edge
Nin0p ea REF VDD VDD pmos_lvt nfin=2   ; equal fins: trip point near VDD/2, the middle of REF's edge
Xin1 VSS VDD ea eb INVx2_ASAP7_75t_R    ; restores full swing
Xin2 VSS VDD eb ec INVx2_ASAP7_75t_R    ; edge sharpening
Xin3 VSS VDD ec e0 INVx2_ASAP7_75t_R    ; e0 rises with REF; fans out to REFCK, pulse and window gates
* --- REFCK: two-stage taper into two flip-flop clock pins and ~1 fF of route
Xrk1 VSS VDD e0 rk1 INVx2_ASAP7_75t_R
Xrk2 VSS VDD rk1 REFCK INVx4_ASAP7_75t_R  ; REFCK rises with REF
* --- pulse delay: three inverters and one RC (RC and device delays spread differently over corners)
Xd1 VSS VDD e0 d1 INVx1_ASAP7_75t_R
Xd2 VSS VDD d1 d2 INVx1_ASAP7_75t_R     ; d2: early edge of SMP (REF polarity)
Rdl d2 d2r {7k*rscale}                  ; RC part of the pulse width: centres 40-80 ps between ff_cold and ss_cold
Cdl d2r VSS {2f*cscale}                 ; 2 fF: with Rdl a 14 ps RC, the share of the width that follows R x C, not gate delay
Xd3 VSS VDD d2r d3 INVx1_ASAP7_75t_R    ; x1 delay stage after the RC: restores the edge, loads d2r with one small gate
Xd4 VSS VDD d3 d4 INVx1_ASAP7_75t_R     ; x1 delay stage: the minimum cell, part of the d2-to-d5 delay that is SMP's width
Xd5 VSS VDD d4 d5 INVx1_ASAP7_75t_R     ; d5: late edge of SMP (inverted polarity)
Xd6 VSS VDD d5 d6 INVx1_ASAP7_75t_R     ; x1 delay stage of the SMPB window (d5 to d7)
Xd7 VSS VDD d6 d7 INVx1_ASAP7_75t_R     ; d7: late edge of the SMPB window (two stages after d5)
* --- SMP = d2 AND NOT d5
Xsn VSS VDD d2 d5 smpn NAND2x1_ASAP7_75t_R
Xsd VSS VDD smpn SMP INVx3_ASAP7_75t_R  ; drives two 16-fin switch gates plus route
* --- SMPB = NOT(e0 AND NOT d7): low from before SMP rises to after it falls
Xbn VSS VDD e0 d7 smbn NAND2x1_ASAP7_75t_R
Xb1 VSS VDD smbn smb1 INVx1_ASAP7_75t_R
Xb2 VSS VDD smb1 SMPB INVx2_ASAP7_75t_R ; drives two 8-fin dummy gates plus route
* --- PEN: arm = d6, high from one inverter after SMP's fall until after REF falls (2 ns)
Xf1 VSS VDD CK d6 qn1 DFFHQNx1_ASAP7_75t_R  ; qn1 falls at the first CK rise with the arm high
Xq1 VSS VDD qn1 q1 INVx1_ASAP7_75t_R        ; q1 = arm taken
Xf2 VSS VDD CK q1 qn2 DFFHQNx1_ASAP7_75t_R  ; qn2 = qn1 one CK period later: both edges of PEN start on a QN fall
Xq2 VSS VDD qn2 q2 INVx1_ASAP7_75t_R        ; its delay stands in for the NOR's slower rise
Xpn VSS VDD qn1 q2 pen0 NOR2x1_ASAP7_75t_R  ; high from edge k (qn1 falls) to edge k+1 (q2 rises)
Xpb VSS VDD pen0 pen1 INVx1_ASAP7_75t_R
Xpd VSS VDD pen1 PEN INVx2_ASAP7_75t_R      ; PEN routes to sscp and sscmp
* --- wire loads (fF, estimated from fanout and length; wscale = 2 stands in for layout)
C_w_REF REF 0 {0.3f*wscale}
C_w_ea ea 0 {0.2f*wscale}
C_w_eb eb 0 {0.2f*wscale}
C_w_ec ec 0 {0.2f*wscale}
C_w_e0 e0 0 {0.4f*wscale}
C_w_rk1 rk1 0 {0.2f*wscale}
C_w_REFCK REFCK 0 {1.0f*wscale}
C_w_d1 d1 0 {0.15f*wscale}
C_w_d2 d2 0 {0.2f*wscale}
C_w_d2r d2r 0 {0.15f*wscale}
C_w_d3 d3 0 {0.15f*wscale}
C_w_d4 d4 0 {0.15f*wscale}
C_w_d5 d5 0 {0.25f*wscale}
C_w_d6 d6 0 {0.2f*wscale}
C_w_d7 d7 0 {0.2f*wscale}
C_w_smpn smpn 0 {0.15f*wscale}
C_w_SMP SMP 0 {0.6f*wscale}
C_w_smbn smbn 0 {0.15f*wscale}
C_w_smb1 smb1 0 {0.15f*wscale}
C_w_SMPB SMPB 0 {0.6f*wscale}
C_w_CK CK 0 {0.4f*wscale}
C_w_qn1 qn1 0 {0.2f*wscale}
C_w_q1 q1 0 {0.15f*wscale}
C_w_qn2 qn2 0 {0.15f*wscale}
C_w_q2 q2 0 {0.15f*wscale}
C_w_pen0 pen0 0 {0.15f*wscale}
C_w_pen1 pen1 0 {0.15f*wscale}
C_w_PEN PEN 0 {0.8f*wscale}
.ends refbuf
