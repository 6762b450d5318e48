* sspd: differential sub-sampling phase detector, NMOS track-and-hold
* ISOP/ISON from isobuf (common mode ~0.14 V); SMP samples (40-80 ps), SMPB drives the dummies
* VSP/VSN held voltages, A_d x phase error, to sscp (~1 fF a side) and sscmp (~0.5 fF a side)
* No antiphase dummy sampler (DR-7): only half-size dummies that take back the switch's own charge.
.subckt sspd ISOP ISON SMP SMPB VSP VSN VDD VSS
Nsp ISOP SMP VSP VSS nmos_lvt nfin=16   ; Ron ~ 6.4k/16 = 400 ohm at Vgs 0.55 V: 400 ohm x 12 fF -> 33 GHz alone
Nsn ISON SMP VSN VSS nmos_lvt nfin=16   ; same as Nsp: the two sides match
Ndp VSP SMPB VSP VSS nmos_lvt nfin=8    ; half size: absorbs the half of the channel charge that goes to the hold
Ndn VSN SMPB VSN VSS nmos_lvt nfin=8    ; same as Ndp
Csp VSP VSS {10f*cscale}                ; kT/C: 0.91 mV rms differential at 25 C (DR-9)
Csn VSN VSS {10f*cscale}                ; same as Csp
C_w_ISOP ISOP 0 {0.3f*wscale}
C_w_ISON ISON 0 {0.3f*wscale}
C_w_VSP VSP 0 {0.5f*wscale}
C_w_VSN VSN 0 {0.5f*wscale}
C_w_SMP SMP 0 {0.3f*wscale}
C_w_SMPB SMPB 0 {0.3f*wscale}
.ends sspd
