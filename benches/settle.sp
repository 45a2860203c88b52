settle: whole stage, -FS to +FS between samples at 10 MS/s, measured phase held 1 us
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* 0.45 V differential step, 12.5% beyond full scale, so that the output
* moves 0.8 V or more at every corner although the floating outputs relax
* toward zero in phi1 through the ota's output resistance. sampled in phase
* 12, amplified from t0
.param tstep={11.75*period}
.param t0={12.5*period+0.5n}
vsig sd 0 pwl(0 -0.225 {tstep} -0.225 {tstep+1n} 0.225)

* hold requested before phase 12, so phi2g stays high from t0 on
vhold hold_req 0 pwl(0 0 {tstep} 0 {tstep+1n} {vdd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(p2)
.control
* steps of at most 0.2 ns gave settling times 0.02 to 0.035 ns below those of
* 0.05 ns steps at the four corners, in two thirds of the time
tran 0.05n 2.2505u 0 0.2n
let vout_d = v(voutp) - v(voutn)
let phi2 = v(p2)

* drift, the held output of samples 9 and 11 at the read instant
let early = 1
let late = -1
meas tran early find vout_d at=0.9955u
meas tran late find vout_d at=1.1955u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

meas tran final avg vout_d from=2.2405u to=2.2505u
echo "final = $&final" > settle.final
echo "t0 = 1.2505e-6" >> settle.final
set wr_vecnames
set wr_singlescale
wrdata settle.dat vout_d phi2
.endc
.end
