* mc_cells: two small subcircuits for tests/test_bench.py (mismatch_copies); not a design block
.subckt pair A B OUT VB VDD VSS
N1 OUT A T VSS nmos_lvt nfin=2
N2 VDD B T VSS nmos_lvt nfin=2
nt T VB VSS VSS NMOS_RVT nfin=4
R1 VDD OUT {10k*rscale}
C_w_T T 0 {0.2f*wscale}
Xinv VSS VDD OUT OB INVx1_ASAP7_75t_R
Xb VB VDD VSS ref
.ends pair
.subckt ref VB VDD VSS
Np VB VB VDD VDD pmos_lvt nfin=1
Rb VB VSS {20k*rscale}
.ends ref
.subckt other X VSS
N9 X X VSS VSS nmos_lvt nfin=1
.ends other
