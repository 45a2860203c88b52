mode_change: whole stage at half full scale, fast pin flipped 0 to 1 and back between samples at 10 MS/s
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* the pin flips in the gap after the phi2 of samples 19 and 54. The lead-in
* is 2 us because at ss_cold the output common mode still moves 2.6 mV over
* two periods at 1.2 us. The fast stretch of 3.5 us shows an up recovery of
* about 3 us before its own reference drifts past its row, and the last
* 2.5 us show a down recovery of up to 2.5 us against the lead-in's reference
.param fast=0 fast_flip={20*period-0.8n} fast_back={55*period-0.8n}

* half full scale, 0.1 V differential
vsig sd 0 0.1

vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(p1) v(p2) v(fast)
.control
tran 0.05n 8u 0 0.2n
let vout_d = v(voutp) - v(voutn)
let vout_c = (v(voutp) + v(voutn))/2
let phi1 = v(p1)
let phi2 = v(p2)
let pin = v(fast)
set wr_vecnames
set wr_singlescale
wrdata mode_change.dat vout_d vout_c phi1 phi2 pin
.endc
.end
