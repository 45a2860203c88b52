sdr: whole stage, coherent -1 dBFS sine, 64 samples read from sample 16
.param period=100n
.param cycles=31
.param samples=64
.param skip=16
.param fin={cycles/(samples*period)}
.csparam cycles={cycles}
.csparam samples={samples}
.csparam skip={skip}
.csparam fin={fin}
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* 0.178 V differential amplitude, cycles periods of the sine in 64 samples
* the input rests at the negative peak until sample 12, where the sine
* starts. Four samples are left out after that, because each sample keeps
* a small share of the previous one and the first sine sample follows the rest level.
vsig sd 0 sin(0 0.1783 {fin} 1.2u 0 -90)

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
tran 0.1n 8u
let vin_d = v(sp) - v(sn)
let vout_d = v(voutp) - v(voutn)
let phi1 = v(p1)
let phi2 = v(p2)

* drift, the held output of samples 9 and 11 at the negative peak
let early = 1
let late = -1
meas tran early find vout_d at=0.9955u
meas tran late find vout_d at=1.1955u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

* record and its sine for the post script
echo "cycles = $&const.cycles" > sdr.setup
echo "samples = $&const.samples" >> sdr.setup
echo "skip = $&const.skip" >> sdr.setup
echo "frequency = $&const.fin" >> sdr.setup
set wr_vecnames
set wr_singlescale
wrdata sdr.dat vin_d vout_d phi1 phi2
.endc
.end
