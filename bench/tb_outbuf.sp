tb_outbuf: outbuf at 4.0 GHz from a ring-like tap through 2 kohm a side into the ADC's 30 fF a side
* Prints duty_p_pct, duty_n_pct (high time / period, 50%-of-VDD crossings, 10 cycles after
* 10 ns of settling), rise_ps, fall_ps (CLKP 20-80%), skew_ps (CLKP rise to CLKN fall
* crossing), power_mw (outbuf's supply, including the 30 fF loads); then tap_cin_ff and
* tap_gin_us, the small-signal load outbuf puts on each tap side at the clock frequency.
.include header.spice
.include cells.spice

.param fclk=4e9
.param vcm=0.19      $ tap mean: each side swings about 0.025 to 0.355 V
.param va=0.165      $ tap amplitude a side
.param h2=0          $ second harmonic, cosine phase (0.1 moves each side's duty by 3.2%)
.csparam tstop={10n + 12/fclk}
.csparam fclk_c={fclk}

Vsup VDD 0 {vdd}
* tap stand-in (the ring's output impedance is the 2 kohm): INN is INP half a period later,
* so the fundamental flips and the second harmonic does not
V1p sp 0 sin({vcm} {va} {fclk} 0 0 0) ac 1
V2p tp sp sin(0 {h2*va} {2*fclk} 0 0 90)
Rsp tp INP 2k
V1n sn 0 sin({vcm} {va} {fclk} 0 0 180)
V2n tn sn sin(0 {h2*va} {2*fclk} 0 0 90)
Rsn tn INN 2k

Xout INP INN CLKP CLKN VDD 0 outbuf
* the ADC sampler's input, a fixed load
Cadcp CLKP 0 30f
Cadcn CLKN 0 30f

.option method=trap
.control
tran 0.5p $&tstop 0 0.5p
let vdd_v = v(vdd)[0]
let vth = vdd_v/2
let v20 = 0.2*vdd_v
let v80 = 0.8*vdd_v
* window: 10 whole periods, from the first CLKP rise after 10 ns
meas tran t0 when v(clkp)=$&vth rise=1 td=10n
meas tran t10 when v(clkp)=$&vth rise=11 td=10n
let hp = 0
let hn = 0
* a failed meas keeps its old value: clear each before it is measured again
let trp = 0
let tfp = 0
let tfn = 0
let trn = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  unlet trp tfp tfn trn
  meas tran trp when v(clkp)=$&vth rise=$k td=10n
  meas tran tfp when v(clkp)=$&vth fall=$k td=$&t0
  meas tran tfn when v(clkn)=$&vth fall=$k td=10n
  meas tran trn when v(clkn)=$&vth rise=1 td=$&tfn
  let hp = hp + tfp - trp
  let hn = hn + trn - tfn
end
meas tran trn0 when v(clkn)=$&vth fall=1 td=10n
meas tran trn10 when v(clkn)=$&vth fall=11 td=10n
let duty_p_pct = 100*hp/(t10 - t0)
let duty_n_pct = 100*(1 - hn/(trn10 - trn0))
meas tran rise20 when v(clkp)=$&v20 rise=1 td=$&t0
meas tran rise80 when v(clkp)=$&v80 rise=1 td=$&rise20
meas tran fall80 when v(clkp)=$&v80 fall=1 td=$&rise80
meas tran fall20 when v(clkp)=$&v20 fall=1 td=$&fall80
let tq = t0 - 0.25/fclk_c
meas tran tcn when v(clkn)=$&vth fall=1 td=$&tq
meas tran isup avg i(vsup) from=$&t0 to=$&t10
let rise_ps = 1e12*(rise80 - rise20)
let fall_ps = 1e12*(fall20 - fall80)
let skew_ps = 1e12*(tcn - t0)
let power_mw = -1e3*isup*vdd_v
print duty_p_pct duty_n_pct rise_ps fall_ps skew_ps power_mw
* small-signal load on the tap at the DC point (S1 is linear there): C and G a side at fclk
ac lin 1 $&fclk_c $&fclk_c
let yin = ((v(tp) - v(inp))/2k)/v(inp)
let tap_cin_ff = 1e15*imag(yin)/(2*pi*real(frequency))
let tap_gin_us = 1e6*real(yin)
print tap_cin_ff tap_gin_us
.endc
.end
