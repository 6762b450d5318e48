ring gain: one ring_cell's DC transfer with the replica's VBP at one band and VCTRL
* The bench appends the .param lines (band bits, vc). The input common mode is set to
* the balanced output level (three passes), then the differential input is swept
* +-10 mV; the stage gain is the slope of OUTP-OUTN at zero.
.include header.spice
.include cells.spice
.param band4=1 band3=0 band2=0 band1=0 band0=0 vc=0.35
VDD vdd 0 {vdd}
Xbias vlo vmid vhi vsw vbn vdd 0 bias
Vb4 b4 0 {band4*vdd}
Vb3 b3 0 {band3*vdd}
Vb2 b2 0 {band2*vdd}
Vb1 b1 0 {band1*vdd}
Vb0 b0 0 {band0*vdd}
Vc vctrl 0 {vc}
Xrb vctrl b4 b3 b2 b1 b0 vsw vbp vhig vdd 0 ring_bias
* input: common mode cm, differential vd split by two ideal halves
Vcm cm 0 0.17
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Xc inp inn outp outn vctrl vhig b4 b3 b2 b1 b0 vbp vdd 0 ring_cell
.options rshunt=1e10
.control
op
let c = v(outp)
alter Vcm dc = c
op
let c = v(outp)
alter Vcm dc = c
op
let c = v(outp)
alter Vcm dc = c
op
let vbp_v = v(vbp)
let rep_v = v(xrb.rep)
let cm_v = v(outp)
echo gain_vbp = $&vbp_v
echo gain_rep = $&rep_v
echo gain_cm = $&cm_v
destroy all
dc Vd -0.01 0.01 0.001
let g = deriv(v(outp) - v(outn))
let stage_gain = g[10]
echo stage_gain = $&stage_gain
echo RINGCLOCK DONE
.endc
.end
