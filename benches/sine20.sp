sine20: whole stage in fast mode at 20 MS/s, -1 dBFS 625 kHz sine, 32 samples after 12 at its negative peak
.param period=50n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.param fast=1
.options method=gear reltol=1e-4

* 0.178 V differential amplitude, one period over samples 12 to 43
* the input rests at the negative peak until the sine starts, so the drift
* reads see the output near its low extreme, where it depends most on the
* output common mode
vsig sd 0 sin(0 0.1783 625k 0.6u 0 -90)

* run, not held, code 16
vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(sp) v(sn) v(voutp) v(voutn) v(p1) v(p2)
.control
tran 0.1n 2.225u
let vin_d = v(sp) - v(sn)
let vout_d = v(voutp) - v(voutn)
let phi1 = v(p1)
let phi2 = v(p2)

* drift, the held output of samples 9 and 11 at the negative peak
let early = 1
let late = -1
meas tran early find vout_d at=0.498u
meas tran late find vout_d at=0.598u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

set wr_vecnames
set wr_singlescale
wrdata sine.dat vin_d vout_d phi1 phi2
.endc
.end
