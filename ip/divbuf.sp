* divbuf: CML-to-CMOS converter from one ring tap to the divider's clock.
* INP/INN: a ring tap, each side about 0.0-0.05 V low and VSW (~0.35 V) high,
* near-sinusoidal, 2-6.5 GHz. CK: full-swing CMOS, in phase with INP-INN.
* The input common mode sits near 0.18 V, so the pair is PMOS: its sources ride
* about 0.45 V above the gates with room for a tail. No bias port: the tail is a
* PMOS with its gate at VSS, a corner-dependent but sufficient current.
* The mirror load turns the pair into one single-ended node that swings nearly
* rail to rail once the pair steers fully (a tap swing of 0.3 V steers it fully);
* two inverters square it up and drive CK into the div's clock network.
.subckt divbuf INP INN CK VDD VSS
Ntl TAIL VSS VDD VDD pmos_lvt nfin=2     $ tail ~55 uA at tt (gate at VSS, triode); sets speed and 40 uW
Np1 DM INP TAIL VDD pmos_slvt nfin=4     $ input pair: slvt for headroom at a 0.18 V common mode; nfin=4 is the tap's load limit
Np2 OM INN TAIL VDD pmos_slvt nfin=4     $ matched to Np1
Nn1 DM DM VSS VSS nmos_lvt nfin=2        $ mirror diode: low enough impedance to keep its pole far above 6.5 GHz
Nn2 OM DM VSS VSS nmos_lvt nfin=2        $ mirror output, equal to Nn1 so OM crosses near mid-swing
Ni1p X1 OM VDD VDD pmos_lvt nfin=2       $ first inverter: small, to load OM lightly
Ni1n X1 OM VSS VSS nmos_lvt nfin=2       $ equal fins: the lvt N/P currents are within 15%
Ni2p CK X1 VDD VDD pmos_lvt nfin=5       $ driver: about 4 fF of divider clock gates and wire at 6.5 GHz
Ni2n CK X1 VSS VSS nmos_lvt nfin=4       $ P one fin wider than N to centre CK's duty
C_w_TAIL TAIL 0 {0.2f*wscale}
C_w_DM DM 0 {0.2f*wscale}
C_w_OM OM 0 {0.2f*wscale}
C_w_X1 X1 0 {0.15f*wscale}
C_w_INP INP 0 {0.15f*wscale}
C_w_INN INN 0 {0.15f*wscale}
C_w_CK CK 0 {0.15f*wscale}
.ends divbuf
