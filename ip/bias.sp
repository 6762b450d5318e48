* bias: ratiometric tap ladder, swing reference and resistor-defined NMOS reference
* Ports: VLO VMID VHI VSW VBN VDD VSS
*   VLO/VMID/VHI = 0.30/0.50/0.70 VDD for the filter's force path and vmon (DC, ladder impedance
*     8.4k/10k/8.4k at rscale = 1; they are not stiff: the force path is sized to settle through them)
*   VSW = 0.50 VDD for ring_bias and isobuf, gates only: its own ladder, so the force path's charge
*     pulls on VLO/VMID/VHI never move the ring's swing reference while the logic counts
*   VBN = gate of a diode-connected nmos_lvt nfin=2 at 2 uA (tt); mirrors: sscp nfin=2 -> 2 uA,
*     fllcp nfin=10 -> 10 uA. The reference is a constant-gm (beta multiplier) with start-up.
* Static current at tt: ladder 17.5 uA + VSW ladder 1.75 uA + reference 2 x 2 uA + start-up = 24 uA (17 uW).
.subckt bias VLO VMID VHI VSW VBN VDD VSS
* tap ladder, total 40k: 17.5 uA keeps the force path's source impedance near 10k (see lpf)
Rl4 VDD VHI {12k*rscale}   $ 0.30 VDD drop: 12k of 40k
Rl3 VHI VMID {8k*rscale}   $ 0.20 VDD: 8k of 40k
Rl2 VMID VLO {8k*rscale}   $ 0.20 VDD: 8k of 40k
Rl1 VLO VSS {12k*rscale}   $ 0.30 VDD: 12k of 40k
* swing reference: separate 400k ladder (1.75 uA), gates only; Csw filters ladder noise (pole 0.8 MHz)
Rs2 VDD VSW {200k*rscale}  $ half of 400k
Rs1 VSW VSS {200k*rscale}  $ half of 400k
Csw VSW VSS {2p*cscale}    $ 100k x 2p: keeps ring-bias kicks and resistor noise off the swing
* reference current: constant-gm (beta multiplier) in weak inversion, I = n UT ln(4)/Rb.
* A mirror of it biases a weak-inversion device at gm = I/(n UT) = ln(4)/Rb, so the pump's
* pair has gm.Rg fixed by a resistor ratio (same rscale) at every corner.
Nref VBN VBN VSS VSS nmos_lvt nfin=2   $ the reference diode named by the plan: pumps mirror its gate
Nrk PBM VBN RS VSS nmos_lvt nfin=8     $ K = 4: 4x the diode's fins, Rb under its source
Rb RS VSS {31k*rscale}               $ n UT ln4 / Rb = 2.0 uA at tt
Npd PBM PBM VDD VDD pmos_lvt nfin=4    $ PMOS mirror diode on the K side
Npm VBN PBM VDD VDD pmos_lvt nfin=4    $ copies the K-side current into the reference diode
* start-up: with no current VBN = 0, Nsd is off, Rsu lifts SU and Nsu pulls PBM down; once
* VBN rises Nsd holds SU near 0 V and Nsu is off (its leak is under 1% of the reference)
Rsu VDD SU {1000k*rscale}              $ 0.7 uA at most, only while starting
Nsd SU VBN VSS VSS nmos_lvt nfin=4     $ 2x the diode: sinks 4 uA at VBN, SU sits near 0 V
Nsu PBM SU VSS VSS nmos_rvt nfin=1     $ start-up kick; rvt: low leak when off at 105 C
Cbn VBN VSS {1p*cscale}   $ holds VBN against gate kicks from the pumps' mirrors (pole 5 MHz)
* wire loads: taps run to lpf and vmon (long), VSW to ring_bias and isobuf, VBN to two pumps
C_w_VLO VLO 0 {1.0f*wscale}
C_w_VMID VMID 0 {1.0f*wscale}
C_w_VHI VHI 0 {1.0f*wscale}
C_w_VSW VSW 0 {1.0f*wscale}
C_w_VBN VBN 0 {1.0f*wscale}
C_w_PBM PBM 0 {0.3f*wscale}
C_w_RS RS 0 {0.15f*wscale}
C_w_SU SU 0 {0.15f*wscale}
.ends bias
