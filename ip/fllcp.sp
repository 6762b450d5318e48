* fllcp: helper-loop charge pump, current steering, 10 uA up and down.
* The bias block's VBN (gate of an nmos_lvt nfin=2 diode at 2 uA) sets a
* 2 uA reference (NR). It is copied into a stacked PMOS diode (PD1/PD2),
* mirrored 1:1 into a stacked NMOS diode (NM1/NM2 -> ND1/ND2), and the two
* stacked diodes feed 5x stacked output devices: the up source (PS1/PS2)
* and the down sink (NK1/NK2). Up and down are copies of the same 2 uA, so
* they match to the mirrors' Vds error. Each current device is a two-high
* self-cascode (L doubled): a narrow source-side device in triode under a
* 4x wider drain-side device, which raises the output resistance within
* the 0.15-0.55 V compliance (0.115 V of PMOS headroom at ss, 0.665 V).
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
* --- 2 uA reference from VBN (same device as the bias diode) ---
NR NRD VBN NRS VSS nmos_lvt nfin=2        $ copies the bias diode: 2 uA at tt
NRE NRS FLLEN VSS VSS nmos_lvt nfin=8     $ enable switch, wide: ~5 mV drop
* --- stacked PMOS diode, 2 uA ---
NPD1 PX PB VDD VDD pmos_lvt nfin=4         $ source side of the self-cascode, triode
NPD2 PB PB PX VDD pmos_lvt nfin=16        $ drain side, 4x: diode, gate at its drain
NRC PB VDD NRD VSS nmos_lvt nfin=2         $ VDD-gated series device: NR sees Vds near the bias diode's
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
C_w_NRS NRS 0 {0.15f*wscale}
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
