tb_ring_load: one cell's load, current against output voltage (DC)
* Tail off (VBP at VDD), OUTP forced from 0 to VSW = VDD/2 at BAND 15 and VCTRL =
* VMID. Prints r_chord_half and r_chord_full (V/I at VSW/2 and VSW), r_chord_dev_pct
* (their difference against the mean) and r_inc_dev_pct (incremental resistance,
* max against min over 10-90 % of VSW, in percent of the mean).
.include header.spice
.include cells.spice
VDD VDD 0 {vdd}
VO OUTP 0 0
VC VCTRL 0 {0.5*vdd}
VH VHIG 0 {vdd}
VBP VBP 0 {vdd}
RB4 0 BAND4 2k
VB bhi 0 {vdd}
RB3 bhi BAND3 2k
RB2 bhi BAND2 2k
RB1 bhi BAND1 2k
RB0 bhi BAND0 2k
RI1 VDD INP 1k
RI2 VDD INN 1k
X1 INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD 0 ring_cell
.control
op
let vsw = 0.5*v(VDD)
set vsw = $&vsw
destroy all
dc VO 0 $vsw 0.0025
let i = -i(VO)
let n = length(i)
let ih = i[floor((n-1)/2)]
let iff = i[n-1]
let r_chord_half = 0.5*$vsw/ih
let r_chord_full = $vsw/iff
let r_chord_dev_pct = 100*(r_chord_half - r_chord_full)/(0.5*(r_chord_half + r_chord_full))
* incremental resistance at 10, 30, 50, 70 and 90 % of VSW (central differences)
let rr = vector(5)
let j = 0
while j < 5
  let k = floor((0.1 + 0.2*j)*(n-1) + 0.5)
  let rr[j] = 2*0.0025/(i[k+1] - i[k-1])
  let j = j + 1
end
let rmx = vecmax(rr)
let rmn = vecmin(rr)
let r_inc_dev_pct = 100*(rmx - rmn)/(0.5*(rmx + rmn))
let r_inc_10 = rr[0]
let r_inc_50 = rr[2]
let r_inc_90 = rr[4]
print r_chord_half r_chord_full r_chord_dev_pct r_inc_10 r_inc_50 r_inc_90 r_inc_dev_pct
.endc
.end
