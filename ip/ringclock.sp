* ringclock: the whole sub-sampling ring PLL (parent; included by the benches, not listed)
*
* REF is the 250 MHz reference as it arrives (the bench's source feeds it through 200 ohm).
* The logic's outputs (BAND, PCODE, NSEL, SSEN, FLLEN, DZW, FRC, PRE, CNTEN) are inputs
* here; its inputs (SSERR, VCLO, VCHI, FLAG, DIVCK, CNTCK, REFCK) are outputs.
* Ring taps: P0/N0 -> isobuf (sampling path), P1/N1 -> divbuf (helper loop),
* P2/N2 -> outbuf (the ADC clock), P3/N3 -> a second isobuf as a dummy, so that every
* tap carries the same load (plan: "equal load on every tap"); the dummy's outputs
* drive nothing but their own wire.
.subckt ringclock REF CLKP CLKN VCTRL
+ BAND4 BAND3 BAND2 BAND1 BAND0 PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 NSEL2 NSEL1 NSEL0
+ SSEN FLLEN DZW FRC1 FRC0 PRE CNTEN
+ SSERR VCLO VCHI FLAG DIVCK CNTCK REFCK VDD VSS
Xbias VLO VMID VHI VSW VBN VDD VSS bias
Xref REF SMP SMPB PEN REFCK VDD VSS refbuf
Xring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD VSS ring
Xiso P0 N0 VSW ISOP ISON VDD VSS isobuf
Xisod P3 N3 VSW ISODP ISODN VDD VSS isobuf
Xsspd ISOP ISON SMP SMPB VSP VSN VDD VSS sspd
Xsscp VSP VSN PEN SSEN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 VCTRL VBN VDD VSS sscp
Xcmp VSP VSN PEN SSERR VDD VSS sscmp
Xlpf VCTRL FRC1 FRC0 PRE VLO VMID VHI VDD VSS lpf
Xmon VCTRL VLO VHI REFCK VCLO VCHI VDD VSS vmon
Xdbuf P1 N1 CK VDD VSS divbuf
Xdiv CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK VDD VSS div
Xpfd REFCK DIVCK DZW UP DN FLAG VDD VSS pfd
Xfcp UP DN FLLEN VCTRL VBN VDD VSS fllcp
Xout P2 N2 CLKP CLKN VDD VSS outbuf
* wires between blocks that no leaf owns: the top-level routes (estimated lengths)
C_w_SMP SMP 0 {0.3f*wscale}
C_w_SMPB SMPB 0 {0.3f*wscale}
C_w_PEN PEN 0 {0.3f*wscale}
C_w_UP UP 0 {0.2f*wscale}
C_w_DN DN 0 {0.2f*wscale}
C_w_CK CK 0 {0.2f*wscale}
C_w_ISODP ISODP 0 {0.15f*wscale}
C_w_ISODN ISODN 0 {0.15f*wscale}
.ends ringclock
