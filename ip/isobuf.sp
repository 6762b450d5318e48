* isobuf: isolating CML buffer between one ring tap and the sampler (sspd)
* INP/INN   ring tap, each side ~0.0-0.05 V to VSW, near-sinusoidal, 3-6.5 GHz
* VSW       ring swing reference from the bias ladder (~0.5 VDD, high impedance: gates only)
* ISOP/ISON drive sspd's 10 fF holds; output common mode I0*R2L ~ 0.14 V (NMOS switches see Vgs ~ 0.55 V)
* Two degenerated PMOS stages: the first is small (it is the tap's load), the second drives the
* holds. Gain R1L/(R1S/2+1/gm1) x R2L/(R2S/2+1/gm2): as run, 1/gm is the larger part of each
* denominator, so the gain moves with gm over corners (open: DR-2, docs/notes/sampler.md).
* A replica of the second stage's tail, its load scaled up, is servoed to VSW, so
* I0*R2L = 0.4*VSW: the output common mode and the linear range track VSW.
* Reverse path: a kick on ISOP must cross two gate-drain capacitances and stage 1's 5 k load.
.subckt isobuf INP INN VSW ISOP ISON VDD VSS
* --- stage 1: the ring tap's load (rule: PMOS, at most 4 fins a side)
N1a o1n INP s1a VDD pmos_slvt nfin=4    ; slvt: ~10 uA/fin at |Vgs| 0.38, source stays near 0.58 V with the tap at 0.2 V
N1b o1p INN s1b VDD pmos_slvt nfin=4    ; same
N1ta s1a VBP VDD VDD pmos_lvt nfin=5    ; I0 = 40 uA a side (5/24 of a stage-2 tail)
N1tb s1b VBP VDD VDD pmos_lvt nfin=5    ; one tail a side: degeneration costs no headroom
R1S s1a s1b {4k*rscale}                 ; 4k beside 2/gm1 ~ 7.5k (as run): gain ~ 0.87, signal current < 32 uA < I0
R1La o1n VSS {5k*rscale}                ; 5k: output common mode 0.2 V, like the tap's; gain 10k/11k ~ 0.9
R1Lb o1p VSS {5k*rscale}                ; same as R1La
* --- stage 2: drives the holds (no fin limit here)
N2a ISOP o1n s2a VDD pmos_slvt nfin=24  ; 24 fins: 1/gm2 ~ 0.2k << R2S/2 at I0 = 200 uA
N2b ISON o1p s2b VDD pmos_slvt nfin=24
N2ta s2a VBP VDD VDD pmos_lvt nfin=24   ; I0 = 200 uA a side at Vsd ~ 0.12 V
N2tb s2b VBP VDD VDD pmos_lvt nfin=24
R2S s2a s2b {300*rscale}               ; 300 beside 2/gm2 ~ 1.3k (as run): gain ~ 0.88
R2La ISOP VSS {700*rscale}              ; 700 ohm + 400 ohm switch into ~12 fF: track pole ~ 12 GHz
R2Lb ISON VSS {700*rscale}              ; same as R2La
* --- replica servo: tail copy at 1/8 into 8 x R2L / 0.4 = 14k, held at VSW
N3t rep VBP VDD VDD pmos_lvt nfin=3     ; 3/24 of a stage-2 tail: 25 uA
R3 rep VSS {14k*rscale}                 ; 25 uA x 14k = 0.35 V = VSW at the set point
* error amplifier: NMOS pair (inputs at ~0.35 V), PMOS mirror load, output VBP
N4a od rep ot VSS nmos_slvt nfin=4      ; rep high -> od low -> VBP high -> tails weaker
N4b VBP VSW ot VSS nmos_slvt nfin=4     ; VSW sees only this gate
N4ma od od VDD VDD pmos_lvt nfin=2
N4mb VBP od VDD VDD pmos_lvt nfin=2
N4t ot nb VSS VSS nmos_lvt nfin=2       ; tail ~10 uA
N4bd nb nb VSS VSS nmos_lvt nfin=2      ; bias diode
R4b VDD nb {40k*rscale}                 ; ~10 uA reference for the amplifier only (its spread moves no figure)
Ccomp VBP VDD {200f*cscale}             ; dominant pole; to VDD so the tails' Vsg rides supply steps
* --- wire loads
C_w_INP INP 0 {0.3f*wscale}
C_w_INN INN 0 {0.3f*wscale}
C_w_VSW VSW 0 {0.5f*wscale}
C_w_ISOP ISOP 0 {0.5f*wscale}
C_w_ISON ISON 0 {0.5f*wscale}
C_w_o1n o1n 0 {0.3f*wscale}
C_w_o1p o1p 0 {0.3f*wscale}
C_w_s1a s1a 0 {0.2f*wscale}
C_w_s1b s1b 0 {0.2f*wscale}
C_w_s2a s2a 0 {0.4f*wscale}
C_w_s2b s2b 0 {0.4f*wscale}
C_w_VBP VBP 0 {0.6f*wscale}
C_w_rep rep 0 {0.2f*wscale}
C_w_od od 0 {0.15f*wscale}
C_w_ot ot 0 {0.15f*wscale}
C_w_nb nb 0 {0.15f*wscale}
.ends isobuf
