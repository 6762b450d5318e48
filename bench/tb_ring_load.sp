tb_ring_load: one cell's load, current against output voltage (DC), the base and two band segments
* Tail off (VBP at VDD, inputs at VDD), OUTP forced from 0 to VSW at VCTRL = vc (the bench
* gives the corner's 4.0 GHz VCTRL). The base is the load with every BAND bit low; a
* segment is the current with its bit high less the base's. Prints, for the base and the
* segments 4 and 0, the incremental resistance's spread over 10-90 % of VSW (max - min
* against the mean, %) and its value at 50 %: r_base_dev_pct, r_seg4_dev_pct, r_seg0_dev_pct.
.include header.spice
.include cells.spice
.param vc=0.35
VDD VDD 0 {vdd}
Xbias vlo vmid vhi vsw vbn VDD 0 bias
VO OUTP 0 0
VC VCTRL 0 {vc}
VH VHIG 0 {vdd}
VBP VBP 0 {vdd}
VB4 BAND4 0 0
VB3 BAND3 0 0
VB2 BAND2 0 0
VB1 BAND1 0 0
VB0 BAND0 0 0
RI1 VDD INP 1k
RI2 VDD INN 1k
X1 INP INN OUTP OUTN VCTRL VHIG BAND4 BAND3 BAND2 BAND1 BAND0 VBP VDD 0 ring_cell
.options rshunt=1e10
.control
op
let vsw = v(vsw)
let vddv = v(VDD)
set vsw = $&vsw
set vddv = $&vddv
destroy all
dc VO 0 $vsw 0.0025
alter VB4 dc = $vddv
dc VO 0 $vsw 0.0025
alter VB4 dc = 0
alter VB0 dc = $vddv
dc VO 0 $vsw 0.0025
let ib = -dc1.vo#branch
let i4 = -dc2.vo#branch - ib
let i0 = -vo#branch - ib
let n = length(ib)
* incremental resistance at 10, 20, ... 90 % of VSW (central differences)
let rb = vector(9)
let r4 = vector(9)
let r0 = vector(9)
let j = 0
while j < 9
  let k = floor((0.1 + 0.1*j)*(n-1) + 0.5)
  let rb[j] = 2*0.0025/(ib[k+1] - ib[k-1])
  let r4[j] = 2*0.0025/(i4[k+1] - i4[k-1])
  let r0[j] = 2*0.0025/(i0[k+1] - i0[k-1])
  let j = j + 1
end
let r_base_dev_pct = 100*(vecmax(rb) - vecmin(rb))/mean(rb)
let r_seg4_dev_pct = 100*(vecmax(r4) - vecmin(r4))/mean(r4)
let r_seg0_dev_pct = 100*(vecmax(r0) - vecmin(r0))/mean(r0)
let r_base_50 = rb[4]
let r_seg4_50 = r4[4]
let r_seg0_50 = r0[4]
echo r_base_dev_pct = $&r_base_dev_pct
echo r_seg4_dev_pct = $&r_seg4_dev_pct
echo r_seg0_dev_pct = $&r_seg0_dev_pct
echo r_base_50_ohm = $&r_base_50
echo r_seg4_50_ohm = $&r_seg4_50
echo r_seg0_50_ohm = $&r_seg0_50
echo RINGCLOCK DONE
.endc
.end
