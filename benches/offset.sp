offset: whole stage, zero differential input, signed differential output at the read instants
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

vsig sd 0 0
vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* read 45 ns after the bench phi2 edges of samples 8 to 10
.save v(voutp) v(voutn)
.control
tran 0.1n 1.1u
let vout_d = v(voutp) - v(voutn)
let vo8 = 1
let vo10 = -1
meas tran vo8 find vout_d at=0.8955u
meas tran vo9 find vout_d at=0.9955u
meas tran vo10 find vout_d at=1.0955u

* drift, samples 8 and 10
let drift_uv = 1e6*abs(vo10 - vo8)
echo "drift_uv = $&drift_uv"

let vos_out_mv = (vo8 + vo9 + vo10) / 3 * 1e3
print vos_out_mv
.endc
.end
