* Test input for tests/test_structure.py, not a design block: planted violation: a kit cell instance with a pin missing.
.subckt leaf_bad_kitpins IN OUT EN VDD VSS
Np1 mid IN VDD VDD pmos_lvt nfin=2      $ pull-up: 2 fins against the 2-fin stack
Nn1 mid IN s1 VSS nmos_lvt
+ nfin=2                                ; upper half of a stack (the field's 2 L)
Nn2 s1 IN VSS VSS nmos_lvt nfin=2       $ lower half of the stack
Xinv VSS VDD mid     INVx1_ASAP7_75t_R  $ kit inverter restores the edge
Ren EN g1 {10k*rscale}                  $ slows the enable: 10k x 2f = 20 ps
Cg g1 VSS {2f*cscale}                   $ with Ren: 20 ps
Nn3 OUT g1 VSS VSS nmos_lvt nfin=1      $ weak clamp, one fin
C_w_IN IN 0 {0.3f*wscale}
C_w_OUT OUT 0 {0.5f*wscale}
C_w_EN EN 0 {0.2f*wscale}
C_w_mid mid 0 {0.25f*wscale}
C_w_g1 g1 0 {0.15f*wscale}
C_w_s1 s1 0 {0.15f*wscale}
.ends leaf_bad_kitpins
