sample20: whole stage in fast mode, -FS to +FS between samples at 20 MS/s, sampled plates against the source
.param period=50n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.param fast=1
.options method=gear reltol=1e-4

* the settle20 step, 0.45 V differential, so that the cf plates start phase
* 20 from an output at -FS or beyond although the outputs relax in phi1
.param tstep={19.75*period}
vsig sd 0 pwl(0 -0.225 {tstep} -0.225 {tstep+1n} 0.225)

vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(sp) v(sn) v(voutp) v(voutn) v(vddd) v(xdut.phi1e) v(xdut.xp) v(xdut.xn)
+ v(xdut.xsamp.bsp) v(xdut.xsamp.bsn) v(xdut.bfp) v(xdut.bfn)
.control
tran 0.05n 1.03u 0 0.2n
let vout_d = v(voutp) - v(voutn)
let source_d = v(sp) - v(sn)

* each plate is read across its capacitor, bottom minus top, because the
* top-plate switch carries the charging current and its drop is sampled too
let cs_d = v(xdut.xsamp.bsp) - v(xdut.xsamp.bsn) - v(xdut.xp) + v(xdut.xn)
let cf_d = v(xdut.bfp) - v(xdut.bfn) - v(xdut.xp) + v(xdut.xn)

* drift, the held output of samples 16 and 18 at the end of their phase 2,
* both before the input step
let early = 1
let late = -1
meas tran early find vout_d at=0.848u
meas tran late find vout_d at=0.948u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

* the sampling instant is phi1e falling through 0.9 vddd in phase 20. the
* top-plate switches open there and fix the charge on cs and cf. after it the
* bottom plates have little but junctions to ground, and the input tgs'
* injection as phi1d opens moves them by about a third of the step, so a read
* at phi1d does not show the sample
let supply = 0
let tsample = -1
meas tran supply find v(vddd) at=1u
let level = 0.9*supply
meas tran tsample when v(xdut.phi1e)=$&level fall=1 td=1u

if tsample > 0
  let before = 0
  let source = 0
  let cs = 1
  let cf = 1
  meas tran before find source_d at=0.98u
  meas tran source find source_d at=$&tsample
  meas tran cs find cs_d at=$&tsample
  meas tran cf find cf_d at=$&tsample
  let error_pct = 100*max(abs(cs - source), abs(cf - source))/abs(source - before)
  echo "error_pct = $&error_pct"
else
  echo "phi1e does not fall in phase 20, so error_pct is not measured"
end
.endc
.end
