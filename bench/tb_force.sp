tb_force: the logic's force codes on lpf with the bias block
.include header.spice
.include cells.spice
* Xbias and Xlpf as ip/ringclock.sp has them. VCTRL carries the ring's control gates (20 fF)
* and gate copies of vmon's and the pumps' loads (16 nmos_lvt fins); the taps carry vmon's
* comparator gates. FRC1/FRC0/PRE/PCAL come through 1k with 20 ps edges: released (00) up to
* 1 ns, then the code. VCTRL, C1's plate, RB and C2 start at vs (.ic). bench/force.py adds
* the runs: one a code and start, VCTRL, the taps and the plate read at the cycles it sets.
.param f1=0 f0=0 pr=0 pc=0 vs=0.6
VDD VDD 0 {vdd}
Vvss VSS 0 0
Xbias VLO VMID VHI VSW VBN VDD VSS bias
Xlpf VCTRL FRC1 FRC0 PRE PCAL VLO VMID VHI VDD VSS lpf
* logic levels through 1k, 20 ps edges at 1 ns
Vf1 f1s 0 PWL(0 0 1n 0 1.02n {f1*vdd})
Vf0 f0s 0 PWL(0 0 1n 0 1.02n {f0*vdd})
Vpr prs 0 PWL(0 0 1n 0 1.02n {pr*vdd})
Vpc pcs 0 PWL(0 0 1n 0 1.02n {pc*vdd})
Rf1 f1s FRC1 1k
Rf0 f0s FRC0 1k
Rpr prs PRE 1k
Rpc pcs PCAL 1k
* loads: ring gates on VCTRL, vmon/pump gates, vmon gates on the taps, ring_bias gates on VSW
Cring VCTRL 0 20f
Ngl 0 VCTRL 0 0 nmos_lvt nfin=16
Nglo 0 VLO 0 0 nmos_lvt nfin=4
Nghi 0 VHI 0 0 nmos_lvt nfin=4
Ngsw 0 VSW 0 0 nmos_lvt nfin=8
Nbn VBNd VBN 0 0 nmos_lvt nfin=12
NPbn VBNd VBNd VDD VDD pmos_lvt nfin=24
C_w_f1s f1s 0 {0.15f*wscale}
C_w_f0s f0s 0 {0.15f*wscale}
C_w_prs prs 0 {0.15f*wscale}
C_w_pcs pcs 0 {0.15f*wscale}
C_w_VBNd VBNd 0 {0.3f*wscale}
.ic v(VCTRL)={vs} v(xlpf.PLATE)={vs} v(xlpf.RB)={vs} v(xlpf.P2)={vs}
.options rshunt=1e12
.end
