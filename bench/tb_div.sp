tb_div: divbuf + div, division ratios at 4.0 and 6.5 GHz, the counting chain, power, DIVCK delay
* The clock comes from the ring's stand-in: a differential sine of 0-0.35 V a side
* through 2 kohm a side (the ring tap's output impedance), into divbuf, whose CK drives
* div. NSEL and CNTEN come from kit inverters (the logic's drivers), DIVCK loads one kit
* flip-flop clock pin (the PFD's, the same kit cell), CNTCK another (the logic's counter),
* CNTQ1 and CNTQ0 a D pin's gates each (the logic's latch of the low bits).
* Power is the VDD current of divbuf and div only; loads and drivers have their own supply.
* The divider's start state is set by .ic on its flop outputs (a state that is not
* in the divide cycle); the ratios are read after 3 ns, the settling from the start.
* Counting chain runs: CNTEN (param cm = 1) high 2-5 ns, low 5-7 ns, high 7-10 ns, low
* after; state = 4 CNTCK + 2 CNTQ1 + CNTQ0, an up-counter of gated CK edges. Edges are
* counted from 1.9 ns, where the start state is read, to 10.9 ns, where the end state is:
* cnt_err = 8 x (CNTCK falling edges, the counter's wraps) + end state - start state -
* (GCK rising edges); cnt_q0_err = CNTQ0 transitions - GCK rising edges. Both are 0 when
* every gated CK edge is counted once, none twice, and the stop and restart make no edge.
* cnt_stop_swing: the three outputs' summed swing while stopped (5.5-6.9 ns, CK running).
.include header.spice
.include cells.spice
.param fck=4e9 n2=0 n1=0 n0=0 en=1 cm=0
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
Vp sp 0 sin({0.175} {0.175} {fck} 0 0 -90)
Vn sn 0 sin({0.175} {0.175} {fck} 0 0 90)
Rp sp inp 2k
Rn sn inn 2k
Xb inp inn ck vdd 0 divbuf
Xd ck nsel2 nsel1 nsel0 cnten divck cntck cntq1 cntq0 vdd 0 div
* static controls from the logic's output inverters
V2 s2 0 {vdd*(1-n2)}
V1 s1 0 {vdd*(1-n1)}
V0 s0 0 {vdd*(1-n0)}
Ve se 0 PWL(0 {vdd*(1-en*(1-cm))} 2n {vdd*(1-en*(1-cm))} 2.02n {vdd*(1-en)} 5n {vdd*(1-en)} 5.02n {vdd*(1-en*(1-cm))} 7n {vdd*(1-en*(1-cm))} 7.02n {vdd*(1-en)} 10n {vdd*(1-en)} 10.02n {vdd*(1-en*(1-cm))})
Xi2 0 vddl s2 nsel2 INVx1_ASAP7_75t_R
Xi1 0 vddl s1 nsel1 INVx1_ASAP7_75t_R
Xi0 0 vddl s0 nsel0 INVx1_ASAP7_75t_R
Xie 0 vddl se cnten INVx1_ASAP7_75t_R
* next stages: one kit flip-flop clock pin on each output
Xl1 0 vddl divck vddl vddl vddl ql1 DFFASRHQNx1_ASAP7_75t_R
Xl2 0 vddl cntck 0 ql2 DFFHQNx1_ASAP7_75t_R
* CNTQ1, CNTQ0: a 2-fin gate each for the latch's D pin (a kit cell's parasitics cost CPU)
Nl3n 0 cntq1 0 0 nmos_lvt nfin=2
Nl3p vddl cntq1 vddl vddl pmos_lvt nfin=2
Nl4n 0 cntq0 0 0 nmos_lvt nfin=2
Nl4p vddl cntq0 vddl vddl pmos_lvt nfin=2
* start state: u1 u2 u3 = 0 0 1 (mid /5 extension), counter k = 11 (outside P = 3), chain
* at 0 (QN3, QN2 high, C1Q low); .ic does not reach the kit flops' inner latches, which may
* flip QN2 and QN3 once at the start (CNTEN low): the chain's start state is read at 1.9 ns
.ic v(xd.u1)=0 v(xd.u2b)=0.7 v(xd.u3)=0.7 v(xd.dq)=0.7 v(xd.nb0)=0 v(xd.nb1)=0
.ic v(xd.c1q)=0 v(xd.qn2)=0.7 v(xd.qn3)=0.7
* The TSPC flops' dynamic nodes leave the DC operating point nearly singular: a 1 Gohm
* shunt on every node (0.7 nA at most, under 1% of a held charge) lets it converge.
.options method=trap rshunt=1e9
.control
set noaskquit
* each case: alterparam, reset, tran; ratios from DIVCK periods after the first
* ---- N = 12 at 4.0 GHz (CNTEN high): ratio, CNTCK ratio, power, DIVCK delay
alterparam fck=4e9
alterparam n2=0
alterparam n1=0
alterparam n0=0
alterparam en=1
reset
tran 4p 12n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=4
meas tran c1 when v(ck)=0.35 rise=20
meas tran c2 when v(ck)=0.35 rise=40
meas tran k1 when v(cntck)=0.35 rise=2
meas tran k2 when v(cntck)=0.35 rise=5
meas tran ia avg i(VDD) from=d1 to=d3
meas tran vs avg v(vdd) from=d1 to=d3
meas tran d0 when v(divck)=0.35 rise=1
let tck = (c2-c1)/20
let n_ratio_12_4g0 = (d3-d1)/2/tck
let cnt_ratio_4g0 = (k2-k1)/3/tck
let p_div_4g0_uw = -ia*vs*1e6
print n_ratio_12_4g0
print cnt_ratio_4g0
print p_div_4g0_uw
let first_period_12 = (d1-d0)/tck
print first_period_12
let tb = d3 - 0.9*tck
meas tran ckb when v(ck)=0.35 rise=1 td=tb
let divck_delay_4g0_ps = (d3-ckb)*1e12
print divck_delay_4g0_ps
* ---- N = 12 at 4.0 GHz with CNTEN low: power with the counting clock off
alterparam en=0
reset
tran 4p 12n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=4
meas tran ia avg i(VDD) from=d1 to=d3
meas tran vs avg v(vdd) from=d1 to=d3
meas tran kmin min v(cntck) from=d1 to=d3
meas tran kmax max v(cntck) from=d1 to=d3
let p_div_4g0_cntoff_uw = -ia*vs*1e6
let cntck_swing_off_mv = (kmax-kmin)*1e3
print p_div_4g0_cntoff_uw
print cntck_swing_off_mv
* ---- N = 16 at 4.0 GHz
alterparam en=1
alterparam n2=1
reset
tran 4p 15n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=3
meas tran c1 when v(ck)=0.35 rise=20
meas tran c2 when v(ck)=0.35 rise=40
let tck = (c2-c1)/20
let n_ratio_16_4g0 = (d3-d1)/tck
print n_ratio_16_4g0
* ---- N = 16 at 6.5 GHz
alterparam fck=6.5e9
reset
tran 3p 10n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=4
meas tran c1 when v(ck)=0.35 rise=20
meas tran c2 when v(ck)=0.35 rise=40
let tck = (c2-c1)/20
let n_ratio_16_6g5 = (d3-d1)/2/tck
print n_ratio_16_6g5
* ---- N = 15 at 6.5 GHz: three of three prescaler cycles swallowed
alterparam n2=0
alterparam n1=1
alterparam n0=1
reset
tran 3p 10n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=4
meas tran c1 when v(ck)=0.35 rise=20
meas tran c2 when v(ck)=0.35 rise=40
let tck = (c2-c1)/20
let n_ratio_15_6g5 = (d3-d1)/2/tck
print n_ratio_15_6g5
* ---- N = 12 at 6.5 GHz, CNTCK ratio at 6.5 GHz
alterparam n1=0
alterparam n0=0
reset
tran 3p 8n
meas tran d1 when v(divck)=0.35 rise=2
meas tran d3 when v(divck)=0.35 rise=4
meas tran c1 when v(ck)=0.35 rise=20
meas tran c2 when v(ck)=0.35 rise=40
meas tran k1 when v(cntck)=0.35 rise=3
meas tran k2 when v(cntck)=0.35 rise=7
let tck = (c2-c1)/20
let n_ratio_12_6g5 = (d3-d1)/2/tck
let cnt_ratio_6g5 = (k2-k1)/4/tck
print n_ratio_12_6g5
print cnt_ratio_6g5
* ---- counting chain at 3.0, 4.0 and 6.5 GHz: two windows with a stop between (N = 12)
foreach f 3e9 4e9 6.5e9
  alterparam fck=$f
  alterparam cm=1
  reset
  tran 3p 11n
  let n = length(time)
  let w = time[1,n-1] gt 1.9n
  let w = w * (time[1,n-1] lt 10.9n)
  let g = v(xd.gck) gt 0.35
  let up = (g[1,n-1] - g[0,n-2]) gt 0.5
  let uw = up*w
  let ngck = mean(uw)*length(uw)
  let kk = v(cntck) gt 0.35
  let kdn = (kk[0,n-2] - kk[1,n-1]) gt 0.5
  let kw = kdn*w
  let nk = mean(kw)*length(kw)
  let qq = v(cntq0) gt 0.35
  let qt = abs(qq[1,n-1] - qq[0,n-2]) gt 0.5
  let qw = qt*w
  let nq0 = mean(qw)*length(qw)
  meas tran a0 FIND v(cntck) AT=1.9n
  meas tran a1 FIND v(cntq1) AT=1.9n
  meas tran a2 FIND v(cntq0) AT=1.9n
  meas tran b0 FIND v(cntck) AT=10.9n
  meas tran b1 FIND v(cntq1) AT=10.9n
  meas tran b2 FIND v(cntq0) AT=10.9n
  meas tran h0 FIND v(cntck) AT=5.5n
  meas tran h1 FIND v(cntq1) AT=5.5n
  meas tran h2 FIND v(cntq0) AT=5.5n
  meas tran e0 FIND v(cntck) AT=6.9n
  meas tran e1 FIND v(cntq1) AT=6.9n
  meas tran e2 FIND v(cntq0) AT=6.9n
  let s0 = 4*(a0 gt 0.35) + 2*(a1 gt 0.35) + (a2 gt 0.35)
  let s1 = 4*(b0 gt 0.35) + 2*(b1 gt 0.35) + (b2 gt 0.35)
  let sh = 4*(h0 gt 0.35) + 2*(h1 gt 0.35) + (h2 gt 0.35)
  let se = 4*(e0 gt 0.35) + 2*(e1 gt 0.35) + (e2 gt 0.35)
  let cerr = 8*nk + s1 - s0 - ngck
  let qerr = nq0 - ngck
  let herr = se - sh
  meas tran q0mn MIN v(cntq0) FROM=5.5n TO=6.9n
  meas tran q0mx MAX v(cntq0) FROM=5.5n TO=6.9n
  meas tran q1mn MIN v(cntq1) FROM=5.5n TO=6.9n
  meas tran q1mx MAX v(cntq1) FROM=5.5n TO=6.9n
  meas tran kmn MIN v(cntck) FROM=5.5n TO=6.9n
  meas tran kmx MAX v(cntck) FROM=5.5n TO=6.9n
  let hswm = ((q0mx - q0mn) + (q1mx - q1mn) + (kmx - kmn))*1e3
  if $f = 3e9
    echo "cnt_start_state_3g0 = $&s0"
    echo "cnt_gck_edges_3g0 = $&ngck"
    echo "cnt_err_3g0 = $&cerr"
    echo "cnt_q0_err_3g0 = $&qerr"
    echo "cnt_stop_change_3g0 = $&herr"
    echo "cnt_stop_swing_mv_3g0 = $&hswm"
  end
  if $f = 4e9
    echo "cnt_start_state_4g0 = $&s0"
    echo "cnt_gck_edges_4g0 = $&ngck"
    echo "cnt_err_4g0 = $&cerr"
    echo "cnt_q0_err_4g0 = $&qerr"
    echo "cnt_stop_change_4g0 = $&herr"
    echo "cnt_stop_swing_mv_4g0 = $&hswm"
  end
  if $f = 6.5e9
    echo "cnt_start_state_6g5 = $&s0"
    echo "cnt_gck_edges_6g5 = $&ngck"
    echo "cnt_err_6g5 = $&cerr"
    echo "cnt_q0_err_6g5 = $&qerr"
    echo "cnt_stop_change_6g5 = $&herr"
    echo "cnt_stop_swing_mv_6g5 = $&hswm"
  end
  destroy all
end
echo RINGCLOCK DONE
.endc
.end
