* fllcp: helper-loop charge pump, current steering, about 30 uA up and down at tt.
* Helper zeta = (R/2) sqrt(I C1 Kvco / N), R 10k, C1 15p, Kvco 2.3 GHz/V, N = 16:
* 0.73 at 10 uA. ff_cold takes R x0.8 and C1 x0.9 (zeta x0.76), so zeta >= 0.7 there needs
* I >= 15.8 uA on the weakest of 30 seeds. Each current is VGS/R of a resistor-defined
* reference (R3-9), so it rises 1.25x at ff_cold's R; with the mirrors' spread (about 16 %
* sigma, the weakest seed at 0.6 of nominal) the nominal is 30-35 uA at tt.
* Two references, one a polarity: the up source mirrors a stacked PMOS diode whose gate
* drives RREFP to VSS; the down sink mirrors a stacked NMOS diode fed by RREFN from VDD.
* A 15 mV offset of a diode moves its reference by about 15/300 (5 %), and each output is
* one mirror from its own diode (the PMOS-to-NMOS copy of the last revision added four
* mismatched lines to the down path). The mirrors run near 8 uA a fin, in strong
* inversion, where 15 mV moves a copy less than at the 0.6 uA a fin of the last revision.
* VBN, the bias block's constant-gm reference, is not used and stays in the port list only.
* Each current device is a two-high self-cascode (L doubled): a narrow source-side device
* in triode under a 4x wider drain-side device, which raises the output resistance.
* Steering: each output current always flows, into VCTRL while UP (DN) is
* high and otherwise into a dump diode that sits near mid-rail, so the
* source nodes stay in saturation and switching moves no large charge.
* FLLEN low: both references open, the source/sink gates go to their
* rails and both steering switches face VCTRL with reverse gate drive.
* UP high charges VCTRL (raises the frequency); DN high discharges it.
.subckt fllcp UP DN FLLEN VCTRL VBN VDD VSS
* --- enable logic (static CMOS, minimum devices; inputs are gates only) ---
NEA1 UPBE UP NX1 VSS nmos_lvt nfin=2      $ NAND(UP,FLLEN) pull-down, upper
NEA2 NX1 FLLEN VSS VSS nmos_lvt nfin=2    $ NAND pull-down, lower
NEA3 UPBE UP VDD VDD pmos_lvt nfin=2      $ NAND pull-up
NEA4 UPBE FLLEN VDD VDD pmos_lvt nfin=2   $ NAND pull-up
NEA5 UPE UPBE VSS VSS nmos_lvt nfin=2     $ inverter: UPE = UP.FLLEN
NEA6 UPE UPBE VDD VDD pmos_lvt nfin=2     $ inverter pull-up
NEB1 DNBE DN NX2 VSS nmos_lvt nfin=2      $ NAND(DN,FLLEN) pull-down, upper
NEB2 NX2 FLLEN VSS VSS nmos_lvt nfin=2    $ NAND pull-down, lower
NEB3 DNBE DN VDD VDD pmos_lvt nfin=2      $ NAND pull-up
NEB4 DNBE FLLEN VDD VDD pmos_lvt nfin=2   $ NAND pull-up
NEB5 DNE DNBE VSS VSS nmos_lvt nfin=2     $ inverter: DNE = DN.FLLEN
NEB6 DNE DNBE VDD VDD pmos_lvt nfin=2     $ inverter pull-up
NEC1 ENB FLLEN VSS VSS nmos_lvt nfin=1    $ ENB = !FLLEN, static, one fin
NEC2 ENB FLLEN VDD VDD pmos_lvt nfin=1    $ inverter pull-up
* --- up reference, resistor-defined (R3-9) ---
RREFP PB NRD {50k*rscale}                  $ VSG 0.42 V / 50k = 8 uA at tt: a large voltage over R
NRE NRD FLLEN VSS VSS nmos_rvt nfin=8      $ enable switch, wide: few mV; rvt: less leak with FLLEN low
NPD1 PX PB VDD VDD pmos_lvt nfin=1         $ source side of the self-cascode, triode; 8 uA a fin
NPD2 PB PB PX VDD pmos_lvt nfin=4          $ drain side, 4x: diode, gate at its drain
NPO PB FLLEN VDD VDD pmos_lvt nfin=1       $ FLLEN low: PB to VDD, sources off
* --- down reference, resistor-defined ---
NPRE PRD ENB VDD VDD pmos_rvt nfin=8       $ enable switch, wide: few mV; rvt: less leak with FLLEN low
RREFN PRD NB {56k*rscale}                  $ (VDD - VGS) / 56k = 7.5 uA: Idn equal to Iup at tt
NND2 NB NB NNX VSS nmos_lvt nfin=4         $ drain side, 4x: diode
NND1 NNX NB VSS VSS nmos_lvt nfin=1        $ source side, triode; 7.5 uA a fin
NNO NB ENB VSS VSS nmos_lvt nfin=1         $ FLLEN low: NB to VSS, sink off
* --- up source, 5x ---
NPS1 SX PB VDD VDD pmos_lvt nfin=5         $ 5 x NPD1
NPS2 SP PB SX VDD pmos_lvt nfin=20         $ 5 x NPD2
NSU SP UPBE VCTRL VDD pmos_rvt nfin=24     $ steer to VCTRL while UP (gate low); rvt: off leakage at 105 C; wide: mV drop
NSUD SP UPE DU VDD pmos_lvt nfin=6         $ steer to the dump otherwise
NDU DU DU VSS VSS nmos_lvt nfin=6          $ dump diode: ~0.35 V at 35 uA
* --- down sink, 5x ---
NNK1 KX NB VSS VSS nmos_lvt nfin=5         $ 5 x NND1
NNK2 SN NB KX VSS nmos_lvt nfin=20         $ 5 x NND2
NSD SN DNE VCTRL VSS nmos_rvt nfin=12      $ steer from VCTRL while DN; rvt: off leakage at 105 C; wide: mV drop
NSDD SN DNBE DD VSS nmos_lvt nfin=6        $ steer from the dump otherwise
NDD DD DD VDD VDD pmos_lvt nfin=6          $ dump diode: ~0.35 V at 35 uA
* --- wire loads (fF) ---
C_w_UP UP 0 {0.2f*wscale}
C_w_DN DN 0 {0.2f*wscale}
C_w_FLLEN FLLEN 0 {0.3f*wscale}
C_w_VCTRL VCTRL 0 {0.5f*wscale}
C_w_VBN VBN 0 {0.3f*wscale}
C_w_UPBE UPBE 0 {0.2f*wscale}
C_w_UPE UPE 0 {0.2f*wscale}
C_w_DNBE DNBE 0 {0.2f*wscale}
C_w_DNE DNE 0 {0.2f*wscale}
C_w_NX1 NX1 0 {0.15f*wscale}
C_w_NX2 NX2 0 {0.15f*wscale}
C_w_ENB ENB 0 {0.2f*wscale}
C_w_NRD NRD 0 {0.15f*wscale}
C_w_PX PX 0 {0.15f*wscale}
C_w_PB PB 0 {0.4f*wscale}
C_w_PRD PRD 0 {0.15f*wscale}
C_w_NB NB 0 {0.4f*wscale}
C_w_NNX NNX 0 {0.15f*wscale}
C_w_SX SX 0 {0.2f*wscale}
C_w_SP SP 0 {0.3f*wscale}
C_w_DU DU 0 {0.2f*wscale}
C_w_KX KX 0 {0.2f*wscale}
C_w_SN SN 0 {0.3f*wscale}
C_w_DD DD 0 {0.2f*wscale}
.ends fllcp
