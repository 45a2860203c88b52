memory: whole stage, output at the read instant after a -FS to +FS step against a later sample at the same input
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* the settle bench's step, 0.45 V differential, 12.5% beyond full scale.
* sample 12 is the first at +0.225 V, sample 16 the settled reference
.param tstep={11.75*period}
vsig sd 0 pwl(0 -0.225 {tstep} -0.225 {tstep+1n} 0.225)

vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(p2)
.control
tran 0.05n 1.7005u 0 0.2n
let vout_d = v(voutp) - v(voutn)
let phi2 = v(p2)

* drift, samples 9 and 11 before the step
let early = 1
let late = -1
meas tran early find vout_d at=0.9955u
meas tran late find vout_d at=1.1955u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

set wr_vecnames
set wr_singlescale
wrdata memory.dat vout_d phi2
.endc
.end
