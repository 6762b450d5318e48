tb_model_fllcp: one die's two pumps, fllcp and sscp, into VCTRL held at a voltage, and lpf's Rcal
* The bench script (bench/model_bench.py) makes each control source below a function of one
* swept variable and appends the .control block: one DC sweep gives fllcp's up and down
* currents, sscp's current against VSP - VSN for each slice with PEN high, at PCAL +-VDD/7
* and at two null codes, and Rcal (lpf with PCAL high, a current into VCTRL); for the matched
* die sscp at code 16 with PEN pulsed, one ring period a reference cycle, gives the average
* over a cycle. For a seed it swaps in that seed's bias, fllcp and sscp.
* VBN from the real bias block, as in the loop.
.include header.spice
.include cells.spice
.param vc=0.35 vcm=0.17
* gear in the pulsed run: trap stopped at PEN's first edge (timestep too small) at 20 ps steps
.options method=gear
* the first Newton try at each operating point fails here (100 iterations); gmin stepping finds it
.options noopiter
VDD vdd 0 {vdd}
Xb vlo vmid vhi vsw vbn vdd 0 bias
* helper: UP, DN and FLLEN as logic levels through 200 ohm; VCTRL held, the source reads the current
Vu us 0 {vdd}
Vd ds 0 0
Ve es 0 {vdd}
Ru us up 200
Rd ds dn 200
Re es en 200
Xf up dn en vfc vbn vdd 0 fllcp
Vfc vfc 0 {vc}
* sub-sampling pump: VSP, VSN -+ Vin/2 about the sampler's held common mode
Vcm vcm 0 {vcm}
Vin vin 0 0
Esp vsp vcm vin 0 0.5
Esn vsn vcm vin 0 -0.5
* PEN high at DC; pulsed in the transient (the bench sets its width: one ring period)
Vpen pen 0 dc {vdd} pulse(0 {vdd} 1n 15p 15p 235p 4n)
Vssen ssen 0 {vdd}
Vpcal pcal 0 0
Vpsgn psgn 0 {vdd}
Vc4 c4 0 {vdd}
Vc3 c3 0 0
Vc2 c2 0 0
Vc1 c1 0 0
Vc0 c0 0 0
Vo7 o7 0 {vdd}
Vo6 o6 0 0
Vo5 o5 0 0
Vo4 o4 0 0
Vo3 o3 0 0
Vo2 o2 0 0
Vo1 o1 0 0
Vo0 o0 0 0
Xp vsp vsn pen ssen pcal psgn c4 c3 c2 c1 c0 o7 o6 o5 o4 o3 o2 o1 o0 vcp vbn vdd 0 sscp
Vcp vcp 0 {vc}
* lpf with PCAL high: VCTRL returned to VMID through Rcal; Irc pushes a current into it
Irc 0 vrc 0
Vf1 frc1 0 0
Vf0 frc0 0 0
Vpre pre 0 0
Vpl pcl 0 {vdd}
Xl vrc frc1 frc0 pre pcl vlo vmid vhi vdd 0 lpf
.end
