# ip/: the analog blocks of ringclock

One block a file, `ip/<cell>.sp`, holding one hand-written ngspice subcircuit
`.subckt <cell> <ports> ... .ends <cell>`. The fourteen leaves are listed in
`signoff/ringclock.toml` (`[library] cells`); the parents `ring.sp` (four
`ring_cell`s and `ring_bias`) and `ringclock.sp` (the whole loop) are included by
the benches, never listed.

## Netlist rules (the structural tests in tests/ hold every leaf to them)

- Inside a leaf: ASAP7 FinFETs, kit standard cells (`*_ASAP7_75t_R`), R and C only.
  No V, I, E, F, G, H, B, S, W or A element, no behavioural anything.
- A FinFET is one line, `N<name> d g s b <model> nfin=<k>`; models `nmos_lvt`,
  `pmos_lvt`, `nmos_rvt`, `pmos_rvt`, `nmos_slvt`, `pmos_slvt`. L is the kit's fixed
  20 nm: where the field would double the length, stack two devices. A device is never
  split into parallel lines (its mismatch draw would average away, DR-11); use `nfin`.
- Every net but VDD and VSS carries its stated wire load, one line a net:
  `C_w_<net> <net> 0 {<Cw>*wscale}` with Cw >= 0.15f, estimated from fanout and length.
  Port nets too: each leaf states the wire it owns on them.
- Designed resistors `R<name> a b {<R>*rscale}`; designed capacitors
  `C<name> a b {<C>*cscale}` (the kit has neither: these carry the +-20% and +-10%
  spread).
- A short comment beside each device gives the reason for its size.
- Bus ports are written MSB first with the bit number appended: `BAND[4:0]` is
  `BAND4 BAND3 BAND2 BAND1 BAND0`; likewise PCODE4..PCODE0, NSEL2..NSEL0, FRC1 FRC0.
- Parameters a leaf may use: `vdd`, `rscale`, `cscale`, `wscale` (from the corner
  header). Nothing else is global.

## Ports (from the plan, architecture.md)

| cell | ports |
|---|---|
| refbuf | REF CK SMP SMPB PEN REFCK VDD VSS |
| sspd | INP INN SMP SMPB VSP VSN VDD VSS |
| sscp | VSP VSN PEN SSEN PCAL PSGN PCODE4 PCODE3 PCODE2 PCODE1 PCODE0 ONULL7 ONULL6 ONULL5 ONULL4 ONULL3 ONULL2 ONULL1 ONULL0 VCTRL VBN VDD VSS |
| lpf | VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS |
| ring_cell | INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS |
| ring_bias | VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW VBP VHIG VDD VSS |
| divbuf | INP INN CK VDD VSS |
| div | CK NSEL2 NSEL1 NSEL0 CNTEN DIVCK CNTCK CNTQ1 CNTQ0 VDD VSS |
| pfd | REFCK DIVCK DZW UP DN FLAG VDD VSS |
| fllcp | UP DN FLLEN VCTRL VBN VDD VSS |
| sscmp | VSP VSN PEN THR6 THR5 THR4 THR3 THR2 THR1 THR0 SSERR CMPA SGN VDD VSS |
| vmon | VCTRL VLO VHI REFCK VCLO VCHI VDD VSS |
| outbuf | INP INN CLKP CLKN VDD VSS |
| bias | VLO VMID VHI VSW VBN VDD VSS |

Ring taps at the top (ip/ringclock.sp): P0/N0 to sspd (the sampler and its antiphase
dummy), P1/N1 to divbuf, P2/N2 to outbuf, P3/N3 to an equal dummy load (an sspd copy),
so every tap is loaded alike. The top's logic side adds the inputs PCAL PSGN ONULL7..0
THR6..0 and the outputs CMPA SGN CNTQ1 CNTQ0.

Departures from the plan's port list, each with its reason:
- `lpf` has VDD: its force switches are transmission gates, whose PMOS needs a well.
- `sscp` and `fllcp` take `VBN` from `bias`: one NMOS reference voltage, made by the
  bias block's resistor-defined reference, mirrored in each pump.
