tb_model_fllcp: the helper pump's up and down currents into VCTRL held at a voltage (DC)
* VBN from the real bias block (as in the loop; bench/tb_fllcp.sp uses a resistor-fed
* diode). UP, DN and FLLEN are logic levels through 200 ohm. VCTRL is held by a source
* at {vc} (the bench sets VMID): at DC the filter's node is a voltage, and the source
* reads the pump's current. The bench script appends copies of bias and fllcp with
* threshold draws on the same logic nets, each with its own VCTRL source, and the .control
* block (one operating point with UP high, one with DN high).
.include header.spice
.include cells.spice
.param upon=1 dnon=0 vc=0.35
VDD vdd 0 {vdd}
Xb vlo vmid vhi vsw vbn vdd 0 bias
Vu us 0 {upon*vdd}
Vd ds 0 {dnon*vdd}
Ve es 0 {vdd}
Ru us up 200
Rd ds dn 200
Re es en 200
Xf up dn en vctrl vbn vdd 0 fllcp
Vout vctrl 0 {vc}
.end
