ring window: the control window VLO..VHI and the swing reference VSW from the bias block
.include header.spice
.include cells.spice
VDD vdd 0 {vdd}
Xbias vlo vmid vhi vsw vbn vdd 0 bias
* loads on the taps: the gates that sit on them in the loop (lpf force switches, vmon,
* ring_bias, sspd) are at DC only gates; nothing else is needed for the op.
.control
op
let vlo_v = v(vlo)
let vhi_v = v(vhi)
let vsw_v = v(vsw)
echo vlo = $&vlo_v
echo vhi = $&vhi_v
echo vsw = $&vsw_v
echo RINGCLOCK DONE
.endc
.end
