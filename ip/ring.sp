* ring: the ringclock oscillator, four ring_cells with a twist plus ring_bias.
* Tap k (Pk, Nk) is cell k's output. Cell 0 takes cell 3's output crossed (INP = N3,
* INN = P3): four inverting cells and one crossing close the loop with one inversion.
* Every tap carries the same load at the top level (isobuf, divbuf, outbuf, dummy).
* Parent: the leaves state the wire load they own on every net here.
.subckt ring VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW P0 N0 P1 N1 P2 N2 P3 N3 VDD VSS
Xc0 N3 P3 P0 N0 VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS ring_cell
Xc1 P0 N0 P1 N1 VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS ring_cell
Xc2 P1 N1 P2 N2 VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS ring_cell
Xc3 P2 N2 P3 N3 VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD VSS ring_cell
Xb VCTRL BAND4 BAND3 BAND2 BAND1 BAND0 VSW VBP VHIG VDD VSS ring_bias
.ends ring
