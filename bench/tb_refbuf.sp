* tb_refbuf: refbuf through the reference's 200 ohm with CK walking over one CK period, real loads
* CK runs at N fref + fref/ncyc, so its edges step Tck/ncyc later against SMP each reference
* cycle and ncyc cycles try every position of the first CK rise after SMP's fall. Per cycle:
* PEN's rises at 0.25, 0.5 and 0.75 VDD (each exactly one: no runt, no second pulse), its
* width against the CK period, the CK rise that started it (the first after SMP's fall, or
* the second when that one came inside the flip-flop's aperture), and SMP's fall to PEN's rise.
.include header.spice
.include cells.spice
.param fref=250meg nck=16 ncyc=8 fck={nck*fref + fref/ncyc}
Vdd vdd 0 {vdd}
* reference: 250 MHz square wave, 25 ps edges, 200 ohm source
Vref refs 0 pulse(0 {vdd} 1n 25p 25p {0.5/fref-25p} {1/fref})
Rsrc refs ref 200
* CK: divbuf's driver (about 300 ohm, 15 ps edges) with the divider's clock network (4 fF)
Vck cks 0 pulse(0 {vdd} 0.9n 15p 15p {0.5/fck-15p} {1/fck})
Rck cks ck 300
Cckl ck 0 4f
Xrb ref ck smp smpb pen refck vdd 0 refbuf
* SMP load: sspd's two 16-fin sampling switches and the dummy's 4-fin short (channel at ~0.18 V)
Vcm cm 0 0.18
Nls1 cm smp cm 0 nmos_lvt nfin=16
Nls2 cm smp cm 0 nmos_lvt nfin=16
Nls3 cm smp cm 0 nmos_lvt nfin=4
* SMPB load: sspd's two 8-fin half-size dummies and the antiphase sampler's two 16-fin switches
Nld1 cm smpb cm 0 nmos_lvt nfin=8
Nld2 cm smpb cm 0 nmos_lvt nfin=8
Nld3 cm smpb cm 0 nmos_lvt nfin=16
Nld4 cm smpb cm 0 nmos_lvt nfin=16
C_w_smp smp 0 {0.8f*wscale}
C_w_smpb smpb 0 {0.8f*wscale}
* PEN load: sscp's enable switch gates and sscmp's clock input, as two kit inverters
Xlp1 0 vdd pen lp1 INVx1_ASAP7_75t_R
Xlp2 0 vdd pen lp2 INVx1_ASAP7_75t_R
C_w_lp1 lp1 0 0.15f
C_w_lp2 lp2 0 0.15f
C_w_pen pen 0 {0.5f*wscale}
* REFCK load: two kit flip-flop clock pins (PFD), plus vmon's and the logic's route in refbuf's wire
Xff1 0 vdd refck 0 q1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vdd refck 0 q2 DFFHQNx1_ASAP7_75t_R
C_w_q1 q1 0 0.15f
C_w_q2 q2 0 0.15f
Bfk fk 0 V={fck/1e9}
Bnc nc 0 V={ncyc}
* uic: ngspice found no operating point for the kit cells here (failures.md, refbuf)
.option method=trap
.tran 2p {1n + (ncyc+2)/fref} 0 2p uic
.control
run
meas tran fck_ghz find v(fk) at=1n
meas tran ncyc find v(nc) at=1n
meas tran vdv find v(vdd) at=1n
let tck = 1e-9/fck_ghz
let tref = 4e-9
let vh = 0.5*vdv
* cycle 2's edges (REF rises at 9 ns): SMP, SMPB, REFCK as before
meas tran ref_rise when v(ref)=$&vh rise=1 td=8.5n
meas tran ref_fall when v(ref)=$&vh fall=1 td=8.5n
meas tran smp_rise when v(smp)=$&vh rise=1 td=8.5n
meas tran smp_fall when v(smp)=$&vh fall=1 td=8.5n
meas tran smpb_fall when v(smpb)=$&vh fall=1 td=8.5n
meas tran smpb_rise when v(smpb)=$&vh rise=1 td=8.5n
meas tran refck_rise when v(refck)=$&vh rise=1 td=8.5n
meas tran iavg avg i(vdd) from=9n to=13n
meas tran vsup avg v(vdd) from=9n to=13n
* per cycle k = 1..ncyc (REF rises at 1n + k tref)
let nc = ncyc
let cnt = vector(nc*3)
let wid = vector(nc)
let dly = vector(nc)
let aft = vector(nc)
let off = vector(nc)
let hit = vector(nc)
let lv = vector(3)
let lv[0] = 0.25*vdv
let lv[1] = 0.5*vdv
let lv[2] = 0.75*vdv
let k = 0
while k < nc
  let t0 = 1e-9 + (k+1)*tref
  let t1 = t0 + tref
  let tsf = 0
  meas tran tsf when v(smp)=$&vh fall=1 td=$&t0
  let j = 0
  while j < 3
    let lvl = lv[j]
    let n = 0
    let tp = t0
    while tp < t1
      let tz = 0
      meas tran tz when v(pen)=$&lvl rise=1 td=$&tp
      if (tz > tp) & (tz < t1)
        let n = n + 1
        let tp = tz + 1e-12
      else
        let tp = t1
      end
    end
    let cnt[3*k+j] = n
    let j = j + 1
  end
  let tpr = 0
  let tpf = 0
  let tc1 = 0
  let trg = 0
  meas tran tpr when v(pen)=$&vh rise=1 td=$&t0
  meas tran tpf when v(pen)=$&vh fall=1 td=$&tpr
  meas tran tc1 when v(ck)=$&vh rise=1 td=$&tsf
  * the edge that started PEN: the last CK rise before PEN's rise (CK to PEN < Tck)
  let tb = tpr - tck
  meas tran trg when v(ck)=$&vh rise=1 td=$&tb
  let wid[k] = tpf - tpr
  let aft[k] = tpr - tsf
  let off[k] = trg - tsf
  let dly[k] = tpr - trg
  if trg > tc1 + 1e-12
    let hit[k] = 0
  else
    let hit[k] = 1
  end
  let a = 1e12*wid[k]
  let b = 1e12*aft[k]
  let c = 1e12*off[k]
  let d = hit[k]
  let e = cnt[3*k]
  let f = cnt[3*k+1]
  let g = cnt[3*k+2]
  let c1 = 1e12*(tc1 - tsf)
  echo "cycle_$&k: first_ck_after_smp_ps = $&c1 start_ck_after_smp_ps = $&c first_edge = $&d pen_after_smp_ps = $&b width_ps = $&a rises = $&e $&f $&g"
  let k = k + 1
end
* the aperture: cycles whose first CK rise after SMP's fall did not start PEN (a later one
* did), and the earliest CK rise against SMP's fall that started it (< 0: just before it)
let nmiss = 0
let k = 0
while k < nc
  if hit[k] = 0
    let nmiss = nmiss + 1
  end
  let k = k + 1
end
let hit_min = vecmin(off)
let smp_width_ps = (smp_fall - smp_rise)*1e12
let bbm_on_ps = (smp_rise - smpb_fall)*1e12
let bbm_off_ps = (smpb_rise - smp_fall)*1e12
let refck_delay_ps = (refck_rise - ref_rise)*1e12
let smp_delay_ps = (smp_rise - ref_rise)*1e12
let tck_ps = 1e12*tck
let pen_rises_min = vecmin(cnt)
let pen_rises_max = vecmax(cnt)
let pen_width_err_min_ps = 1e12*(vecmin(wid) - tck)
let pen_width_err_max_ps = 1e12*(vecmax(wid) - tck)
let pen_after_smp_min_ps = 1e12*vecmin(aft)
let pen_after_smp_max_ps = 1e12*vecmax(aft)
let pen_after_smp_ps = 1e12*mean(aft)
let pen_ck_delay_min_ps = 1e12*vecmin(dly)
let pen_ck_delay_max_ps = 1e12*vecmax(dly)
let pen_duty = mean(wid)/tref
let start_ck_after_smp_min_ps = 1e12*hit_min
let power_uw = -iavg*vsup*1e6
echo "figures"
echo "tck_ps = $&tck_ps"
echo "smp_width_ps = $&smp_width_ps"
echo "bbm_on_ps = $&bbm_on_ps"
echo "bbm_off_ps = $&bbm_off_ps"
echo "smp_delay_ps = $&smp_delay_ps"
echo "refck_delay_ps = $&refck_delay_ps"
echo "pen_rises_min = $&pen_rises_min"
echo "pen_rises_max = $&pen_rises_max"
echo "pen_width_err_min_ps = $&pen_width_err_min_ps"
echo "pen_width_err_max_ps = $&pen_width_err_max_ps"
echo "pen_ck_delay_min_ps = $&pen_ck_delay_min_ps"
echo "pen_ck_delay_max_ps = $&pen_ck_delay_max_ps"
echo "pen_after_smp_ps = $&pen_after_smp_ps"
echo "pen_after_smp_min_ps = $&pen_after_smp_min_ps"
echo "pen_after_smp_max_ps = $&pen_after_smp_max_ps"
echo "pen_duty = $&pen_duty"
echo "first_edge_missed = $&nmiss"
echo "start_ck_after_smp_min_ps = $&start_ck_after_smp_min_ps"
echo "power_uw = $&power_uw"
.endc
.end
