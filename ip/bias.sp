* bias: ratiometric tap ladder, swing reference and a resistor-defined NMOS reference
* Ports: VLO VMID VHI VSW VBN VDD VSS
*   VLO/VMID/VHI = 0.30/0.50/0.70 VDD for the filter's force path and vmon (DC, ladder impedance
*     8.4k/10k/8.4k at rscale = 1; they are not stiff: the force path is sized to settle through them)
*   VSW = 0.50 VDD for ring_bias and isobuf, gates only: its own ladder, so the force path's charge
*     pulls on VLO/VMID/VHI never move the ring's swing reference while the logic counts
*   VBN = gate of a diode-connected nmos_lvt nfin=2 at 2 uA (tt); mirrors: sscp nfin=2 -> 2 uA,
*     fllcp nfin=10 -> 10 uA.
* Reference (design review R3-4): I = 0.3 VDD / Rb. An amplifier holds the foot of Rb (VX) at the
*   swing ladder's 0.70 VDD tap (VRF), so Rb carries 0.3 VDD = 210 mV (tt); a PMOS pass device
*   takes that current straight into the VBN diode (no mirror between Rb and VBN). The amplifier
*   is two resistor-loaded NMOS pairs on resistor tails: its offset is the first pair's two devices'
*   (3 sigma 64 mV against 200-220 mV), and every bias in it comes from resistors, so there is no
*   zero-current equilibrium and no start-up circuit (with no current VX = VDD: stage 1 steers its
*   tail into Na, PB rises, N2b pulls PG down and turns the pass device on). VBN is within 1 % of
*   its value 0.17-0.49 us after a 100 ns supply ramp ends, at the five corners (tb_bias.sp).
* Static current at tt: ladder 17.5 uA + swing ladder 7 uA + reference 2 uA + amplifier 2 uA = 28.5 uA (20 uW).
.subckt bias VLO VMID VHI VSW VBN VDD VSS
* tap ladder, total 40k: 17.5 uA keeps the force path's source impedance near 10k (see lpf)
Rl4 VDD VHI {12k*rscale}   $ 0.30 VDD drop: 12k of 40k
Rl3 VHI VMID {8k*rscale}   $ 0.20 VDD: 8k of 40k
Rl2 VMID VLO {8k*rscale}   $ 0.20 VDD: 8k of 40k
Rl1 VLO VSS {12k*rscale}   $ 0.30 VDD: 12k of 40k
* swing ladder, 100k (7 uA), gates only: VSW at 0.5 VDD and the reference's tap VRF at 0.7 VDD.
* Kept apart from the tap ladder, so the force path's pulls on VLO/VMID/VHI move neither. At 400k
* the ring decks at ss_cold lost their operating point (stepping failed at VRF and VSW).
Rs3 VDD VRF {30k*rscale}   $ 0.30 VDD of 100k: the reference's defining drop
Rs2 VRF VSW {20k*rscale}   $ 0.20 VDD: VSW at half of 100k (Thevenin 25k)
Rs1 VSW VSS {50k*rscale}   $ half of 100k
Csw VSW VSS {8p*cscale}    $ 25k x 8p (0.8 MHz): keeps ring-bias kicks and resistor noise off the swing
Crf VRF VDD {1p*cscale}    $ 21k x 1p (7.5 MHz) to VDD: the tap follows supply steps as Rb's top does
* reference: Rb from VDD to VX; the loop holds VX = VRF, so I = (VDD - VRF) / Rb = 0.3 VDD / Rb
Rb VDD VX {105k*rscale}    $ 0.21 V / 105k = 2.0 uA at tt (1.58 uA at ss, 2.63 uA at ff: 1/rscale)
Npass VBN PG VX VDD pmos_lvt nfin=16    $ pass device, 0.125 uA a fin: |VGS| about 0.17 V, so its gate
*                                         sits inside the amplifier's output range; Vt is in the loop. Not slvt:
*                                         with slvt the ring deck's operating point failed at ss_cold
Nref VBN VBN VSS VSS nmos_lvt nfin=2   $ the reference diode named by the plan: pumps mirror its gate
* amplifier, two resistor-loaded NMOS pairs on resistor tails. Stage 1 compares VX with VRF; its
* offset is its two input devices' alone. Stage 2 is differential too, so at balance its inputs sit
* alike and the pass gate's need (PG near VX - 0.17 V) is met by stage 2's imbalance, divided by
* stage 1's gain (VX within -3.2..+5.1 mV of VRF at the five corners; one stage left 25 mV).
* VX above VRF pulls PA down and PB up, N2b pulls PG down and Npass opens.
Na PA VX T1 VSS nmos_rvt nfin=1        $ stage 1 input on VX; rvt: VGS about 0.3 V keeps T1 near 0.15 V
Nb PB VRF T1 VSS nmos_rvt nfin=1       $ stage 1 input on the tap; these two set the offset
Rla VDD PA {500k*rscale}   $ 0.4 uA x 500k = 0.2 V drop: PA, PB near 0.48 V, stage 2's common mode
Rlb VDD PB {500k*rscale}   $ the same load
Rt1 T1 VSS {200k*rscale}   $ tail about 0.8 uA at tt; a resistor, so no low equilibrium
N2a QA PA T2 VSS nmos_lvt nfin=1       $ stage 2; lvt, as its common mode (PA) is 0.2 V under VDD
N2b PG PB T2 VSS nmos_lvt nfin=1       $ output side: PB up pulls PG down; offset divided by stage 1's gain
R2a VDD QA {700k*rscale}   $ dummy side's load, as R2b
R2b VDD PG {700k*rscale}   $ 0.5 uA x 700k = 0.35 V drop: PG near VX - 0.17 V
Rt2 T2 VSS {200k*rscale}   $ tail about 1 uA at tt
Cc PG VDD {1p*cscale}      $ dominant pole 700k x 1p (0.23 MHz); 50 ns after a 20 uA x 1 ns kick VBN is
*                                         within 0.2-2.5 mV of its value at the five corners (tb_bias.sp)
Cbn VBN VSS {1p*cscale}    $ holds VBN against gate kicks from the pumps' mirrors (pole 10 MHz)
* wire loads: taps run to lpf and vmon (long), VSW to ring_bias and isobuf, VBN to two pumps
C_w_VLO VLO 0 {1.0f*wscale}
C_w_VMID VMID 0 {1.0f*wscale}
C_w_VHI VHI 0 {1.0f*wscale}
C_w_VSW VSW 0 {1.0f*wscale}
C_w_VBN VBN 0 {1.0f*wscale}
C_w_VRF VRF 0 {0.3f*wscale}
C_w_VX VX 0 {0.3f*wscale}
C_w_PG PG 0 {0.3f*wscale}
C_w_PA PA 0 {0.3f*wscale}
C_w_PB PB 0 {0.3f*wscale}
C_w_T1 T1 0 {0.15f*wscale}
C_w_QA QA 0 {0.15f*wscale}
C_w_T2 T2 0 {0.15f*wscale}
.ends bias
