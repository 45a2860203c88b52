settle20: whole stage in fast mode, -FS to +FS between samples at 20 MS/s, measured phase held 1 us
.param period=50n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.param fast=1
.options method=gear reltol=1e-4

* 0.45 V differential step, 12.5% beyond full scale, so that the output
* moves 0.8 V or more at every corner although the floating outputs relax
* toward zero in phi1 through the ota's output resistance. sampled in phase
* 20, amplified from t0
.param tstep={19.75*period}
.param t0={20.5*period+0.5n}
vsig sd 0 pwl(0 -0.225 {tstep} -0.225 {tstep+1n} 0.225)

* hold requested before phase 20, so phi2g stays high from t0 on
vhold hold_req 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(p2)
.control
tran 0.05n 2.0255u
let vout_d = v(voutp) - v(voutn)
let phi2 = v(p2)

* drift, the held output of samples 16 and 18 at the end of their phase 2,
* both before the input step
let early = 1
let late = -1
meas tran early find vout_d at=0.848u
meas tran late find vout_d at=0.948u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

meas tran final avg vout_d from=2.0155u to=2.0255u
echo "final = $&final" > settle.final
echo "t0 = 1.0255e-6" >> settle.final
set wr_vecnames
set wr_singlescale
wrdata settle.dat vout_d phi2
.endc
.end
