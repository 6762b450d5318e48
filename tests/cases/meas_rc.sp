meas example: test input for tests/test_measure.py (parse_figures, check_log)
* .meas lines with trig/targ, at= and from/to tails, one .meas that fails, a control
* meas, and echo/print figures. make_cases.sh runs it as is (meas_rc.log) and without
* its closing quit (meas_rc_twice.log): ngspice -b then runs the deck a second time.
V1 a 0 pulse(0 0.7 0 10p 10p 115p 250p)
R1 a b 1k
C1 b 0 20f
.tran 1p 2n
.meas tran t_rise_b trig v(b) val=0.07 rise=2 targ v(b) val=0.63 rise=2
.meas tran f_a_hz param='1/250p'
.meas tran vb_max max v(b) from=1n to=2n
.meas tran t_never when v(b)=0.9 rise=1
.control
run
meas tran t_b_half when v(b)=0.35 rise=3
let period = 250e-12
echo "period_s = $&period"
print period
quit
.endc
.end
