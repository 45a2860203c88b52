hold: whole stage frozen after a full-scale sample, differential output over 10 us from held
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* full scale, hold requested in phase 2 of sample 12
vsig sd 0 0.2
vhold hold_req 0 pwl(0 0 1.275u 0 1.276u {vdd})
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(held)
.control
tran 0.5n 11.6u
let vout_d = v(voutp) - v(voutn)
let held = v(held)

* drift, the output of samples 9 and 11 before the request
let early = 1
let late = -1
meas tran early find vout_d at=0.9955u
meas tran late find vout_d at=1.1955u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

set wr_vecnames
set wr_singlescale
wrdata hold.dat vout_d held
.endc
.end
