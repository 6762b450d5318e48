* sspd: differential sub-sampling phase detector on ring tap 0, NMOS track-and-hold
* INP/INN: the ring tap P0/N0 itself, each side about 0-0.35 V (VSS to VSW), 3-4 GHz
* SMP tracks (40-80 ps); SMPB, its break-before-make complement, drives the half-size dummies
* VSP/VSN: held voltages, A_d x phase error, to sscp and sscmp (PMOS-input)
* Antiphase dummy sampler (R6-1): tracks the tap while SMP is low, so the tap carries one
* hold a side through the whole cycle. Its holds are shorted together while SMP is high:
* at SMP's fall it reconnects at the tap's common mode and dumps no charge at the crossing.
* Its gate is SMP inverted here, not SMPB: SMPB rises about 30 ps after SMP's fall
* (break-before-make for the half-size dummies), 45 degrees past the crossing at 4 GHz.
.subckt sspd INP INN SMP SMPB VSP VSN VDD VSS
* --- sampler
Nsp INP SMP VSP VSS nmos_lvt nfin=16    ; Ron ~ 6.4k/16 = 400 ohm at Vgs 0.5 V: 4 ps with the hold
Nsn INN SMP VSN VSS nmos_lvt nfin=16    ; same as Nsp: the two sides match
Ndp VSP SMPB VSP VSS nmos_lvt nfin=8    ; half size: takes back the hold's half of the channel charge
Ndn VSN SMPB VSN VSS nmos_lvt nfin=8    ; same as Ndp
Csp VSP VSS {8.5f*cscale}               ; 7.65 fF at cscale 0.9: kT/C <= 1.2 mV rms differential at 105 C
Csn VSN VSS {8.5f*cscale}               ; same as Csp
* --- antiphase gate: SMPA = NOT SMP; SMPS = NOT SMPA for the short
Nip SMPA SMP VDD VDD pmos_lvt nfin=6    ; trip ~0.35 V, under the switches' turn-off (~0.43 V): main off first
Nin SMPA SMP VSS VSS nmos_lvt nfin=4    ; drives two 16-fin gates, ~8 ps edges
Njp SMPS SMPA VDD VDD pmos_lvt nfin=2   ; SMPS rises only after SMPA has fallen (dummy off)
Njn SMPS SMPA VSS VSS nmos_lvt nfin=2   ; one 8-fin gate
* --- antiphase dummy sampler
Nap INP SMPA DP VSS nmos_lvt nfin=16    ; same switch as Nsp: same load on the tap
Nan INN SMPA DN VSS nmos_lvt nfin=16    ; same as Nap
Nsa DP SMP DS VSS nmos_lvt nfin=8       ; short, off as SMP falls: before the dummy reconnects
Nsb DS SMPS DN VSS nmos_lvt nfin=8      ; short, on only after the dummy is off: never across the tap
Cdp DP VSS {8.5f*cscale}                ; equal to Csp: the tap's load is the same in track and hold
Cdn DN VSS {8.5f*cscale}                ; same as Cdp
* --- wire loads
C_w_INP INP 0 {0.5f*wscale}
C_w_INN INN 0 {0.5f*wscale}
C_w_VSP VSP 0 {0.5f*wscale}
C_w_VSN VSN 0 {0.5f*wscale}
C_w_DP DP 0 {0.3f*wscale}
C_w_DN DN 0 {0.3f*wscale}
C_w_DS DS 0 {0.15f*wscale}
C_w_SMP SMP 0 {0.4f*wscale}
C_w_SMPB SMPB 0 {0.4f*wscale}
C_w_SMPA SMPA 0 {0.4f*wscale}
C_w_SMPS SMPS 0 {0.2f*wscale}
.ends sspd
