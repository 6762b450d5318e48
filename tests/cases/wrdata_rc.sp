wrdata example: test input for tests/test_measure.py (read_wrdata, crossings)
* A 250 MHz pulse into R-C (tau = 20 ps); make_cases.sh keeps the first 150 ps.
V1 a 0 pulse(0 0.7 0 10p 10p 115p 250p)
R1 a b 1k
C1 b 0 20f
.tran 1p 2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata out.txt v(a) v(b)
quit
.endc
.end
