power20: whole stage in fast mode at 20 MS/s with a full-scale sine, supply and bench current
.param period=50n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.param fast=1
.options method=gear reltol=1e-4

* the -1 dBFS sine rests at its negative peak over the first 12 samples
vsig sd 0 sin(0 0.1783 625k 0.6u 0 -90)
vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* the bench current comes out of vdda, so the two supplies carry all of it
.save v(vdda) v(vddd) i(vdda) i(vddd) v(voutp) v(voutn)
.control
tran 0.1n 1.6u
let vout_d = v(voutp) - v(voutn)

* drift, the output of samples 9 and 11 at the negative peak
let early = 1
let late = -1
meas tran early find vout_d at=0.498u
meas tran late find vout_d at=0.598u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

let pin = v(vdda) * (-i(vdda)) + v(vddd) * (-i(vddd))
meas tran pavg avg pin from=0.6u to=1.6u
if pavg > 0
  let power_mw = pavg * 1e3
  print power_mw
end
.endc
.end
