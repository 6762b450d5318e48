# tests/faults: planted bugs for signoff's [[fault]] entries

Each file is a patch (for `patch -p1`) that signoff applies to a copy of the project;
its first lines say that it is a deliberate test bug. None is ever applied to the product.

| patch | planted bug | must fail |
|---|---|---|
| `lpf_r_ohms.patch` | ip/lpf.sp's zero resistor typed in ohms where kilohms were meant (`{10*rscale}` for `{10k*rscale}`): the model bench reads R from the netlist, the loop loses its zero and the sampled model finds a pole outside the unit circle, printed as peaking 1000 dB | `spec:peaking` (met at tt without it: 0.71 dB, model bench) |
