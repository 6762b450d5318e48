* tb_refbuf: refbuf driven through the reference's 200 ohm, loaded by its real next stages
.include header.spice
.include cells.spice
.param tref=4n
Vdd vdd 0 {vdd}
* reference: 250 MHz square wave, 25 ps edges, 200 ohm source
Vref refs 0 pulse(0 {vdd} 1n 25p 25p {tref/2-25p} {tref})
Rsrc refs ref 200
Xrb ref smp smpb pen refck vdd 0 refbuf
* SMP load: sspd's two 16-fin sampling switches (channel at the held common mode ~0.15 V)
Vcm cm 0 0.15
Nls1 cm smp cm 0 nmos_lvt nfin=16
Nls2 cm smp cm 0 nmos_lvt nfin=16
* SMPB load: sspd's two 8-fin half-size dummies (one a side)
Nld1 cm smpb cm 0 nmos_lvt nfin=8
Nld2 cm smpb cm 0 nmos_lvt nfin=8
* PEN load: sscp's enable switch gates and sscmp's clock input, as two kit inverters
Xlp1 0 vdd pen lp1 INVx1_ASAP7_75t_R
Xlp2 0 vdd pen lp2 INVx1_ASAP7_75t_R
C_w_lp1 lp1 0 0.15f
C_w_lp2 lp2 0 0.15f
* REFCK load: two kit flip-flop clock pins (PFD), plus vmon's and the logic's route in refbuf's wire
Xff1 0 vdd refck 0 q1 DFFHQNx1_ASAP7_75t_R
Xff2 0 vdd refck 0 q2 DFFHQNx1_ASAP7_75t_R
C_w_q1 q1 0 0.15f
C_w_q2 q2 0 0.15f
* uic: ngspice found no operating point for the kit cells here (notes, F1); the logic settles in ps
.option method=trap
.tran 1p 13n 0 1p uic
.control
run
* one reference cycle after start-up: REF rises at 9 ns
meas tran ref_rise when v(ref)=0.5*vdd rise=1 td=8.5n
meas tran ref_fall when v(ref)=0.5*vdd fall=1 td=8.5n
meas tran smp_rise when v(smp)=0.5*vdd rise=1 td=8.5n
meas tran smp_fall when v(smp)=0.5*vdd fall=1 td=8.5n
meas tran smpb_fall when v(smpb)=0.5*vdd fall=1 td=8.5n
meas tran smpb_rise when v(smpb)=0.5*vdd rise=1 td=8.5n
meas tran pen_fall when v(pen)=0.5*vdd fall=1 td=8.5n
meas tran pen_rise when v(pen)=0.5*vdd rise=1 td=8.5n
meas tran refck_rise when v(refck)=0.5*vdd rise=1 td=8.5n
meas tran refck_fall when v(refck)=0.5*vdd fall=1 td=8.5n
meas tran iavg avg i(vdd) from=8.5n to=12.5n
let smp_width_ps = (smp_fall - smp_rise)*1e12
let pen_low_ps = (pen_rise - pen_fall)*1e12
let pen_after_smp_ps = (pen_rise - smp_fall)*1e12
let pen_lead_ps = (smp_rise - pen_fall)*1e12
let bbm_on_ps = (smp_rise - smpb_fall)*1e12
let bbm_off_ps = (smpb_rise - smp_fall)*1e12
let refck_delay_ps = (refck_rise - ref_rise)*1e12
let refck_fall_delay_ps = (refck_fall - ref_fall)*1e12
let smp_delay_ps = (smp_rise - ref_rise)*1e12
let pen_duty = 1 - (pen_rise - pen_fall)/4e-9
meas tran vsup avg v(vdd) from=8.5n to=12.5n
let power_uw = -iavg*vsup*1e6
echo "figures"
echo "smp_width_ps = $&smp_width_ps"
echo "pen_low_ps = $&pen_low_ps"
echo "pen_after_smp_ps = $&pen_after_smp_ps"
echo "pen_lead_ps = $&pen_lead_ps"
echo "bbm_on_ps = $&bbm_on_ps"
echo "bbm_off_ps = $&bbm_off_ps"
echo "refck_delay_ps = $&refck_delay_ps"
echo "refck_fall_delay_ps = $&refck_fall_delay_ps"
echo "smp_delay_ps = $&smp_delay_ps"
echo "pen_duty = $&pen_duty"
echo "power_uw = $&power_uw"
.endc
.end
