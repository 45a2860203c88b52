startup: whole stage from a supply ramp with the clocks running, bias and output common mode
.param period=100n
.param tramp=0.5u
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.options method=gear reltol=1e-4

.model hold_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/hold_ctrl.vvp"] delay=100p)

* supplies ramp from zero
vdda vdda 0 pwl(0 0 {tramp} {vdd})
vddd vddd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0

* input at its common mode, which follows the supply
bcm cm 0 v=v(vdda)/2
rinp cm vinp 1k
rinn cm vinn 1k

* bench phases and rst_n follow the supply, so the stage sees real levels while it ramps
vu1 u1 0 pulse(0 1 0.5n 0.5n 0.5n {period/2-2.5n} {period})
vu2 u2 0 pulse(0 1 {period/2+0.5n} 0.5n 0.5n {period/2-2.5n} {period})
bp1 p1 0 v=v(u1)*v(vddd)
bp2 p2 0 v=v(u2)*v(vddd)
rp1 p1 phi1 50
rp2 p2 phi2 50
vur ur 0 pwl(0 0 {tramp} 0 {tramp+1n} 1)
brst rst_n 0 v=v(ur)*v(vddd)
vhold hold_req 0 0

* bench current from the ramping supply
ib vdda ibias 20u

xdut vinp vinn voutp voutn phi1 phi2 hold_req rst_n held ibias
+ trim4 trim3 trim2 trim1 trim0 fast vdda vddd vss sc_gain_stage
btrim4 trim4 0 v=v(vddd)
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vfast fast 0 0

xclp voutp vss cap_cmim w=36.5u l=36.5u mm_ok=1
xcln voutn vss cap_cmim w=36.5u l=36.5u mm_ok=1

.save v(vdda) v(ibias) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vcm_x) v(xdut.vocm) v(voutp) v(voutn)
.control
tran 0.1n 5u

* every node is read 45 ns after each bench phi2 edge, where the stage is
* read, because the ota's switching kicks ripple the bias lines within a period
let nread = 50
let outcm = (v(voutp) + v(voutn))/2
let ibias = v(ibias)
let vbnc = v(xdut.vbnc)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vcm_x = v(xdut.vcm_x)
let vocm = v(xdut.vocm)
let vsupply = v(vdda)
let reads = vector(nread)
let r_outcm = vector(nread)
let r_ibias = vector(nread)
let r_vbnc = vector(nread)
let r_vbp = vector(nread)
let r_vbpc = vector(nread)
let r_vcm_x = vector(nread)
let r_vocm = vector(nread)
let k = 0
while k < nread
  let read = 95.5e-9 + k*100e-9
  let reads[k] = read
  set read_time = "$&read"
  meas tran m_outcm find outcm at=$read_time
  meas tran m_ibias find ibias at=$read_time
  meas tran m_vbnc find vbnc at=$read_time
  meas tran m_vbp find vbp at=$read_time
  meas tran m_vbpc find vbpc at=$read_time
  meas tran m_vcm_x find vcm_x at=$read_time
  meas tran m_vocm find vocm at=$read_time
  meas tran m_vdda find vsupply at=$read_time
  let r_outcm[k] = m_outcm
  let r_ibias[k] = m_ibias
  let r_vbnc[k] = m_vbnc
  let r_vbp[k] = m_vbp
  let r_vbpc[k] = m_vbpc
  let r_vcm_x[k] = m_vcm_x
  let r_vocm[k] = m_vocm
  let k = k + 1
end

* final values from the last four reads
let f_outcm = mean(r_outcm[nread-4,nread-1])
let f_ibias = mean(r_ibias[nread-4,nread-1])
let f_vbnc = mean(r_vbnc[nread-4,nread-1])
let f_vbp = mean(r_vbp[nread-4,nread-1])
let f_vbpc = mean(r_vbpc[nread-4,nread-1])
let f_vcm_x = mean(r_vcm_x[nread-4,nread-1])
let f_vocm = mean(r_vocm[nread-4,nread-1])
let cm_error_mv = 1e3 * (f_outcm - f_vocm)
print cm_error_mv

* the bias must carry current at the end
if f_vbnc lt 0.3 or f_vbp gt (m_vdda - 0.3)
  echo "Error: the bias has not started, vbnc $&f_vbnc V, vbp $&f_vbp V"
  quit 1
end

* last read outside the bands, bias 2 percent and output common mode 10 mV
let out_band = abs(r_ibias - f_ibias) gt 0.02*abs(f_ibias)
let out_band = out_band or (abs(r_vbnc - f_vbnc) gt 0.02*abs(f_vbnc))
let out_band = out_band or (abs(r_vbp - f_vbp) gt 0.02*abs(f_vbp))
let out_band = out_band or (abs(r_vbpc - f_vbpc) gt 0.02*abs(f_vbpc))
let out_band = out_band or (abs(r_vcm_x - f_vcm_x) gt 0.02*abs(f_vcm_x))
let out_band = out_band or (abs(r_vocm - f_vocm) gt 0.02*abs(f_vocm))
let out_band = out_band or (abs(r_outcm - f_outcm) gt 0.01)
let last_out = vecmax(reads * out_band)
if last_out gt reads[nread-6]
  echo "Error: still outside the band at $&last_out s, too late for this 5 us run"
  quit 1
end
let settle_us = last_out * 1e6
print settle_us
.endc
.end
