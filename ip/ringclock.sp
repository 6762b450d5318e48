* ringclock: the whole sub-sampling ring PLL (parent; included by the benches, not listed)
*
* REF is the 250 MHz reference as it arrives (the bench's source feeds it through 200 ohm).
* The logic's outputs (BAND, PCODE, NSEL, SSEN, FLLEN, DZW, FRC, PRE, CNTEN, PCAL, PSGN,
* ONULL, THR) are inputs here; its inputs (SSERR, VCLO, VCHI, FLAG, DIVCK, CNTCK, CNTQ1,
* CNTQ0, REFCK, CMPA, SGN) are outputs.
* Ring taps: P0/N0 -> sspd (sampled directly), P1/N1 -> divbuf (helper loop and refbuf's
* CK), P2/N2 -> outbuf (the ADC clock), P3/N3 -> a second sspd as a dummy, clocked with
* the first, so that every tap carries the same load through the cycle; the dummy's
* holds drive nothing but their own wire.
.subckt ringclock REF CLKP CLKN VCTRL
+ BAND4 BAND3 BAND2 BAND1 BAND0 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 NSEL2 NSEL1 NSEL0
+ SSEN FLLEN DZW FRC1 FRC0 PRE CNTEN PCAL PSGN
+ ONULL7 ONULL6 ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 THR6 THR5 THR4 THR3 THR2 THR1 THR0
+ SSERR VCLO VCHI FLAG DIVCK CNTCK CNTQ1 CNTQ0 REFCK CMPA SGN VDD VSS
Xbias VLO VMID VHI VSW VBN VDD VSS bias
Xref REF CK SMP SMPB PEN REFCK VDD VSS refbuf
Xring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD VSS ring
Xsspd P0 N0 SMP SMPB VSP VSN VDD VSS sspd
Xsspdd P3 N3 SMP SMPB VSPD VSND VDD VSS sspd
Xsscp VSP VSN PEN SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0
+ ONULL7 ONULL6 ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 VCTRL VBN VDD VSS sscp
Xcmp VSP VSN PEN THR6 THR5 THR4 THR3 THR2 THR1 THR0 SSERR CMPA SGN VDD VSS sscmp
Xlpf VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS lpf
Xmon VCTRL VLO VHI REFCK VCLO VCHI VDD VSS vmon
Xdbuf P1 N1 CK VDD VSS divbuf
Xdiv CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK CNTQ1 CNTQ0 VDD VSS div
Xpfd REFCK DIVCK DZW UP DN FLAG VDD VSS pfd
Xfcp UP DN FLLEN VCTRL VBN VDD VSS fllcp
Xout P2 N2 CLKP CLKN VDD VSS outbuf
* wires between blocks that no leaf owns: the top-level routes (estimated lengths)
C_w_SMP SMP 0 {0.4f*wscale}             ; to both samplers
C_w_SMPB SMPB 0 {0.4f*wscale}           ; to both samplers
C_w_PEN PEN 0 {0.3f*wscale}
C_w_UP UP 0 {0.2f*wscale}
C_w_DN DN 0 {0.2f*wscale}
C_w_CK CK 0 {0.3f*wscale}               ; div and refbuf
C_w_VSPD VSPD 0 {0.15f*wscale}          ; dummy holds: the sampler's own stub
C_w_VSND VSND 0 {0.15f*wscale}
.ends ringclock
