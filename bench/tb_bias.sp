tb_bias: tap voltages, swing reference and VBN reference current
.include header.spice
.include cells.spice
* Loads: VBN feeds transistor copies of the two pump mirrors (sscp nfin=2, fllcp nfin=10) into
* PMOS diodes; the taps carry vmon comparator gates; VSW carries ring_bias/isobuf gates.
* The bias block gets its own supply branch (Vib) so its current is read alone.
* A second copy (Xs) sits on a supply that ramps 0 -> vdd in 100 ns: its reference must start
* by itself (start-up circuit), read as its VBN and a mirror copy's current at 1.9 us.
VDD VDD 0 {vdd}
Vib VDD VDDB 0
Xb VLO VMID VHI VSW VBN VDDB 0 bias
VDR VDDR 0 PWL(0 0 200n 0 300n {vdd})
Xs SLO SMID SHI SSW SBN VDDR 0 bias
Nm_st sms SBN 0 0 nmos_lvt nfin=2
Vm_st VDDR sms 0
C_w_sms sms 0 {0.3f*wscale}
* copies of the pump mirrors on VBN, each read through a 0 V source in its drain
Nm_sscp msp VBN 0 0 nmos_lvt nfin=2
Vm_sscp msq msp 0
Npd_sscp msq msq VDD VDD pmos_lvt nfin=4
Nm_fll mfp VBN 0 0 nmos_lvt nfin=10
Vm_fll mfq mfp 0
Npd_fll mfq mfq VDD VDD pmos_lvt nfin=20
* vmon comparator inputs and swing-reference gates
Ng_lo 0 VLO 0 0 nmos_lvt nfin=4
Ng_hi 0 VHI 0 0 nmos_lvt nfin=4
Ng_sw 0 VSW 0 0 nmos_lvt nfin=8
C_w_msp msp 0 {0.3f*wscale}
C_w_msq msq 0 {0.3f*wscale}
C_w_mfp mfp 0 {0.3f*wscale}
C_w_mfq mfq 0 {0.3f*wscale}
.control
op
let vd = v(VDD)
let rlo = v(VLO)/vd
let rmid = v(VMID)/vd
let rhi = v(VHI)/vd
let rsw = v(VSW)/vd
let ibn_ua = i(Vm_sscp)*1e6
let ifll_ua = i(Vm_fll)*1e6
let ibias_ua = i(Vib)*1e6
let pbias_uw = ibias_ua*vd
echo "vdd_v = $&vd"
echo "vlo_v = $&v(VLO)"
echo "vmid_v = $&v(VMID)"
echo "vhi_v = $&v(VHI)"
echo "vsw_v = $&v(VSW)"
echo "vlo_ratio = $&rlo"
echo "vmid_ratio = $&rmid"
echo "vhi_ratio = $&rhi"
echo "vsw_ratio = $&rsw"
echo "vbn_v = $&v(VBN)"
let idiode_ua = @n.xb.nref[ids]*1e6
echo "idiode_ua = $&idiode_ua"
echo "ibn_copy_ua = $&ibn_ua"
echo "ifll_ua = $&ifll_ua"
echo "ibias_ua = $&ibias_ua"
echo "pbias_uw = $&pbias_uw"
* start-up: supply ramps 0 -> vdd over 100 ns from 200 ns; the reference must come up alone
tran 1n 2u 0 1n
meas tran vbn_end FIND v(SBN) AT=1.9u
meas tran ibn_end FIND i(Vm_st) AT=1.9u
let ist = ibn_end*1e6
echo "startup_vbn_v = $&vbn_end"
echo "startup_ibn_copy_ua = $&ist"
.endc
.end
