# tests/faults: planted bugs for signoff's [[fault]] entries

Each file is a patch (for `patch -p1`) that signoff applies to a copy of the project;
its first lines say that it is a deliberate test bug. None is ever applied to the product.

| patch | planted bug | must fail |
|---|---|---|
| `lpf_r_ohms.patch` | ip/lpf.sp's zero resistor typed in ohms where kilohms were meant (`{10*rscale}` for `{10k*rscale}`): the model bench reads R from the netlist, the loop loses its zero and the sampled model finds a pole outside the unit circle, printed as peaking 1000 dB | `spec:peaking` (met at tt without it: 0.71 dB, model bench) |
| `sscp_rg_short.patch` | ip/sscp.sp's degeneration resistor Rg one zero short (`{23.5k*rscale}` for `{235k*rscale}`): the pair's gain rises 2.4x, its current saturates inside the sampler's swing | `spec:pump_linearity` (met at tt without it: 0.974; with it lin_min 0.860, pump bench, tt) |
| `seq_frc_vlo.patch` | rtl/seq.sv drives FRC 01 in PRE, band search and FAIL where VMID (11 on lpf's decode) is meant: band search counts with VCTRL at VLO. Written against seq.sv driving 2'b11 | `spec:force_tap` (met at the five corners without it: 0.66-2.02 mV; with it 133.0-147.0 mV, force bench) |
