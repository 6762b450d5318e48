* tb_sampler: ring-tap stand-in + sspd + refbuf; held VSP-VSN against phase, A_d, kT/C
.include header.spice
.include cells.spice
* ftap = 16 x 250 MHz + fdet: the tap's phase at each reference edge steps by 2*pi*fdet/fref,
* so 16 reference cycles sweep one output period in 16 points (22.5 degrees apart).
* nref = 16 reads A_d at 4.0 GHz, nref = 12 at 3.0 GHz; phi0 (degrees) offsets the tap against REF
.param fref=250meg nref=16 fdet={fref/16} ftap={nref*fref+fdet} phi0=0
.param vlo=0.05 vhi=0.40
Vdd vdd 0 {vdd}
* reference: 250 MHz, 25 ps edges, 200 ohm source
Vref refs 0 pulse(0 {vdd} 1n 25p 25p {0.5/fref-25p} {1/fref})
Rsrc refs ref 200
* ring-tap stand-in: differential sine 0.05-0.40 V a side through 2 k (the tap's output resistance)
Vtp tps 0 sin({(vlo+vhi)/2} {(vhi-vlo)/2} {ftap} 0 0 {phi0})
Vtn tns 0 sin({(vlo+vhi)/2} {-(vhi-vlo)/2} {ftap} 0 0 {phi0})
Rtp tps tp 2k
Rtn tns tn 2k
C_w_tp tp 0 1f
C_w_tn tn 0 1f
* CK: divbuf's output at the tap's frequency (300 ohm, 15 ps edges, the divider's 4 fF)
Vck cks 0 pulse(0 {vdd} 0.9n 15p 15p {0.5/ftap-15p} {1/ftap})
Rck cks ck 300
Cckl ck 0 4f
Xrb ref ck smp smpb pen refck vdd 0 refbuf
Xpd tp tn smp smpb vsp vsn vdd 0 sspd
* next stages (transistor stand-ins, channel at a pair's source ~0.55 V; Cgg ~50 aF/fin, doc/devtables.md):
* sscp's PMOS input pair, ~1 fF a side (20 fins); sscmp's two 3-fin PMOS gates a side (6 fins, ~0.3 fF)
Vcp cps 0 0.55
Ncpp cps vsp cps vdd pmos_lvt nfin=20
Ncpn cps vsn cps vdd pmos_lvt nfin=20
Ncmp cps vsp cps vdd pmos_lvt nfin=6
Ncmn cps vsn cps vdd pmos_lvt nfin=6
* PEN and REFCK loads as in tb_refbuf
Xlp1 0 vdd pen lp1 INVx1_ASAP7_75t_R
C_w_lp1 lp1 0 0.15f
Xff1 0 vdd refck 0 q1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vdd refck 0 q2 DFFHQNx1_ASAP7_75t_R
C_w_q1 q1 0 0.15f
C_w_q2 q2 0 0.15f
* temperature and the hold (fF, without its wire) for kT/C, read by the deck
Btk tk 0 V=temper+273.15
Bcs cs 0 V={8.5*cscale}
Bft ft 0 V={ftap/1e9}
* uic: ngspice found no operating point with the kit cells (failures.md, refbuf)
.ic v(vdd)={vdd}
.option method=trap
.tran 1p 72n 0 1p uic
.control
run
* samples k = 0..15 at REF edges 2..17 (t = 1n + (k+2)*4n); held value read 0.5 ns after the edge
let dvh = v(vsp) - v(vsn)
let k = 0
let held = vector(16)
let tsmp = vector(16)
while k < 16
  let tr = 1e-9 + (k+2)*4e-9
  let tm = tr + 0.5e-9
  meas tran hv find dvh at=$&tm
  meas tran ts when v(smp)=0.5*vdd fall=1 td=$&tr
  let held[k] = hv
  let tsmp[k] = ts
  let k = k + 1
end
* tap phase at SMP's fall (the hold instant), degrees mod 360
meas tran ftap_ghz find v(ft) at=70n
let cyc = tsmp*ftap_ghz*1e9
let ph = 360*(cyc - floor(cyc))
let held_mv = 1e3*held
let k = 0
while k < 16
  let hk = held_mv[k]
  let pk = ph[k]
  echo "held_mv_$&k = $&hk"
  echo "phase_deg_$&k = $&pk"
  let k = k + 1
end
* A_d: secant slope across each zero crossing of the held curve, 2*pi/16 rad apart
let dphi = 2*pi/16
let ad_up = 0
let ad_dn = 0
let k = 0
while k < 15
  if (held[k] < 0) & (held[k+1] >= 0)
    let ad_up = (held[k+1] - held[k])/dphi
  end
  if (held[k] > 0) & (held[k+1] <= 0)
    let ad_dn = (held[k] - held[k+1])/dphi
  end
  let k = k + 1
end
let held_max = vecmax(held)
let held_min = vecmin(held)
let held_offset_mv = 1e3*mean(held)
meas tran tk_k find v(tk) at=70n
meas tran cs_ff find v(cs) at=70n
let ktc_mv = 1e3*sqrt(2*1.380649e-23*tk_k/(cs_ff*1e-15))
echo "figures"
echo "ad_up = $&ad_up"
echo "ad_dn = $&ad_dn"
echo "held_max = $&held_max"
echo "held_min = $&held_min"
echo "held_offset_mv = $&held_offset_mv"
echo "ktc_mv = $&ktc_mv"
.endc
.end
