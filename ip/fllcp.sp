* fllcp: helper-loop charge pump, current steering, 10-12 uA up and down.
* Reference (review R3-9): about 2.3 uA defined by a resistor, RREF from the stacked PMOS
* diode's gate (VDD less the diode's VSG, about 0.44 V at tt) to VSS, so a 15 mV threshold
* offset of the diode moves the reference about 15/440 (3 %) instead of the 45 % a copy of
* VBN in weak inversion moved. VBN, the bias block's constant-gm reference (0.075-5.3 uA
* over mismatch, R3-4), is no longer used and stays in the port list only.
* The PMOS diode (PD1/PD2) is mirrored 1:1 into a stacked NMOS diode (NM1/NM2 -> ND1/ND2),
* and the two stacked diodes feed 5x stacked output devices: the up source (PS1/PS2)
* and the down sink (NK1/NK2). Each current device is a two-high
* self-cascode (L doubled): a narrow source-side device in triode under a
* 4x wider drain-side device, which raises the output resistance within
* the 0.15-0.55 V compliance (0.115 V of PMOS headroom at ss, 0.665 V).
* Resistor degeneration in place of the triode devices (35-60 mV) halved the up/down
* spread over mismatch but lost the compliance at ss_hot (docs/failures.md): the
* mirrors' own mismatch (about 30 % sigma up/down) is open.
* Steering: each output current always flows, into VCTRL while UP (DN) is
* high and otherwise into a dump diode that sits near mid-rail, so the
* source nodes stay in saturation and switching moves no large charge.
* FLLEN low: the reference branch opens, the source/sink gates go to their
* rails and both steering switches face VCTRL with reverse gate drive
* (off leakage < 0.5 nA at 105 C, see bench/tb_fllcp.sp).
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
* --- reference, resistor-defined (R3-9); VBN unused ---
RREF PB NRD {190k*rscale}                  $ 0.44 V / 190k = 2.3 uA at tt: a large voltage over R
NRE NRD FLLEN VSS VSS nmos_rvt nfin=8      $ enable switch, wide: ~5 mV drop; rvt: less leak with FLLEN low
* --- stacked PMOS diode, 2.3 uA ---
NPD1 PX PB VDD VDD pmos_lvt nfin=4         $ source side of the self-cascode, triode
NPD2 PB PB PX VDD pmos_lvt nfin=16        $ drain side, 4x: diode, gate at its drain
NPO PB FLLEN VDD VDD pmos_lvt nfin=1       $ FLLEN low: PB to VDD, sources off
* --- 1:1 PMOS copy into a stacked NMOS diode ---
NPM1 PMX PB VDD VDD pmos_lvt nfin=4        $ copy of NPD1
NPM2 NB PB PMX VDD pmos_lvt nfin=16         $ copy of NPD2
NND2 NB NB NNX VSS nmos_lvt nfin=8         $ drain side, 4x: diode
NND1 NNX NB VSS VSS nmos_lvt nfin=2        $ source side, triode
NNO NB ENB VSS VSS nmos_lvt nfin=1         $ FLLEN low: NB to VSS, sink off

NPS1 SX PB VDD VDD pmos_lvt nfin=21        $ ~5 x NPD1
NPS2 SP PB SX VDD pmos_lvt nfin=81         $ ~5 x NPD2
NSU SP UPBE VCTRL VDD pmos_rvt nfin=16     $ steer to VCTRL while UP (gate low); rvt: off leakage at 105 C; wide: mV drop
NSUD SP UPE DU VDD pmos_lvt nfin=4         $ steer to the dump otherwise
NDU DU DU VSS VSS nmos_lvt nfin=4          $ dump diode: ~0.3 V at 10 uA
* --- down sink, 5x: 10 uA ---
NNK1 KX NB VSS VSS nmos_lvt nfin=10        $ 5 x NND1
NNK2 SN NB KX VSS nmos_lvt nfin=40         $ 5 x NND2
NSD SN DNE VCTRL VSS nmos_rvt nfin=8       $ steer from VCTRL while DN; rvt: off leakage at 105 C; wide: mV drop
NSDD SN DNBE DD VSS nmos_lvt nfin=4        $ steer from the dump otherwise
NDD DD DD VDD VDD pmos_lvt nfin=4          $ dump diode: ~0.35 V at 10 uA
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
C_w_PMX PMX 0 {0.15f*wscale}
C_w_NB NB 0 {0.4f*wscale}
C_w_NNX NNX 0 {0.15f*wscale}
C_w_SX SX 0 {0.2f*wscale}
C_w_SP SP 0 {0.3f*wscale}
C_w_DU DU 0 {0.2f*wscale}
C_w_KX KX 0 {0.2f*wscale}
C_w_SN SN 0 {0.3f*wscale}
C_w_DD DD 0 {0.2f*wscale}
.ends fllcp
