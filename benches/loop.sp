loop: differential loop gain of the amplification-phase network, Tian's probe at the ota inputs
* written by benches/smallsignal_decks.py, edit that script and rerun it
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
.param csource=0.5p
.options method=gear reltol=1e-4
.options cshunt=1e-16
* ota with a probe in each input; xp feeds the inverting input for voutp
xcore gxn gxp voutp voutn vbp vbpc vbnc ibias vocm phi1e phi1e_b phi2g phi2g_b fast fast_b vdda vss ota_core
vprp gxp xp dc 0 ac 0
vprn gxn xn dc 0 ac 0 180
iprp 0 gxp dc 0 ac 0
iprn 0 gxn dc 0 ac 0 180

* cmfb gate tie
* 100 Mohm, because the off switch of the cm section's gate line leaks about
* 1 nA at ff_hot, and against 1 Gohm the op then railed the outputs. With the
* 2.8 pF of sink gate on the node it still acts below 600 Hz
rtcm xcore.vcmfb tcm 100meg noisy=0

* differential dc path from each output to the summing node that feeds it back
* with the boosted ota's 61 to 65 dB the differential dc of the held network is
* open loop, and op then often fails; 10 Gohm closes that loop below 10 Hz
rfbp voutp xp 10g noisy=0
rfbn voutn xn 10g noisy=0

.control
save vdda voutp voutn xp xn xsamp.bsp xsamp.bsn xsamp.xsh.gate xsamp.xfp.gate xsamp.xfn.gate xcore.vcmfb ibias gxp gxn vprp#branch vprn#branch

* gate tie offset from the sink bias, so the outputs start near their common mode
op
let supply = v(vdda)
alter vtoutcm dc = supply/2 - v(ibias)
set start = $curplot

* clocked run past start-up, node values at the end of the 45th amplification phase
option method=trap
tran 0.1n 4498n 0 0.2n
set clocked = $curplot
let outcm = (v(voutp) + v(voutn))/2
foreach key xp xn bsp bsn gs gp gn outcm gate
  let tr_$key = 1e3
end
foreach key xp xn bsp bsn gs gp gn outcm gate
  let was_tr_$key = -1e3
end
meas tran tr_xp find v(xp) at=4498n
meas tran tr_xn find v(xn) at=4498n
meas tran tr_bsp find v(xsamp.bsp) at=4498n
meas tran tr_bsn find v(xsamp.bsn) at=4498n
meas tran tr_gs find v(xsamp.xsh.gate) at=4498n
meas tran tr_gp find v(xsamp.xfp.gate) at=4498n
meas tran tr_gn find v(xsamp.xfn.gate) at=4498n
meas tran tr_outcm find outcm at=4498n
meas tran tr_gate find v(xcore.vcmfb) at=4498n
meas tran was_tr_xp find v(xp) at=3998n
meas tran was_tr_xn find v(xn) at=3998n
meas tran was_tr_bsp find v(xsamp.bsp) at=3998n
meas tran was_tr_bsn find v(xsamp.bsn) at=3998n
meas tran was_tr_gs find v(xsamp.xsh.gate) at=3998n
meas tran was_tr_gp find v(xsamp.xfp.gate) at=3998n
meas tran was_tr_gn find v(xsamp.xfn.gate) at=3998n
meas tran was_tr_outcm find outcm at=3998n
meas tran was_tr_gate find v(xcore.vcmfb) at=3998n

* largest change of the tied values over the last 5 periods
let drift_mv = 0
let drift_mv = max(drift_mv, 1e3*abs(tr_xp - was_tr_xp))
let drift_mv = max(drift_mv, 1e3*abs(tr_xn - was_tr_xn))
let drift_mv = max(drift_mv, 1e3*abs(tr_bsp - was_tr_bsp))
let drift_mv = max(drift_mv, 1e3*abs(tr_bsn - was_tr_bsn))
let drift_mv = max(drift_mv, 1e3*abs(tr_gs - was_tr_gs))
let drift_mv = max(drift_mv, 1e3*abs(tr_gp - was_tr_gp))
let drift_mv = max(drift_mv, 1e3*abs(tr_gn - was_tr_gn))
let drift_mv = max(drift_mv, 1e3*abs(tr_outcm - was_tr_outcm))
let drift_mv = max(drift_mv, 1e3*abs(tr_gate - was_tr_gate))
if drift_mv > 1e5
  echo "Error: a tie value of the clocked run was not measured"
  quit 1
end
echo "drift_mv = $&drift_mv"

* amplification phase held, floating nodes tied to the clocked values
alter vp1e dc = 0
alter vp1eb dc = {$start}.supply
alter vp1d dc = 0
alter vp1db dc = {$start}.supply
alter vp2g dc = {$start}.supply
alter vp2gb dc = 0
foreach key xp xn bsp bsn gs gp gn
  alter vt$key dc = {$clocked}.tr_$key
end
alter vtoutcm dc = {$clocked}.tr_outcm - {$clocked}.tr_gate

* ties corrected for leakage, one plain step and then secant steps
op
let now_xp = v(xp)
let now_xn = v(xn)
let now_bsp = v(xsamp.bsp)
let now_bsn = v(xsamp.bsn)
let now_gs = v(xsamp.xsh.gate)
let now_gp = v(xsamp.xfp.gate)
let now_gn = v(xsamp.xfn.gate)
let now_outcm = (v(voutp) + v(voutn))/2
foreach key xp xn bsp bsn gs gp gn outcm
  let e_$key = now_$key - {$clocked}.tr_$key
  let vt_$key = @vt$key[dc]
  alter vt$key dc = vt_$key - e_$key
end
repeat 40
  set previous = $curplot
  op
  let now_xp = v(xp)
  let now_xn = v(xn)
  let now_bsp = v(xsamp.bsp)
  let now_bsn = v(xsamp.bsn)
  let now_gs = v(xsamp.xsh.gate)
  let now_gp = v(xsamp.xfp.gate)
  let now_gn = v(xsamp.xfn.gate)
  let now_outcm = (v(voutp) + v(voutn))/2
  let worst = 0
  foreach key xp xn bsp bsn gs gp gn outcm
    let e_$key = now_$key - {$clocked}.tr_$key
    let worst = max(worst, abs(e_$key))
    let vt_$key = @vt$key[dc]
    let step = e_$key
    let moved = vt_$key - {$previous}.vt_$key
    if abs(moved) > 1e-6
      let slope = (e_$key - {$previous}.e_$key)/moved
      if slope > 0.03
        let step = e_$key/slope
      end
    end
    alter vt$key dc = vt_$key - step
  end
  if worst < 1e-05
    break
  end
end
op

* operating point against the clocked run
let op_error_mv = 1e9
let op_error_mv = 1e3*max(max(max(max(max(max(abs((v(voutp) + v(voutn))/2 - {$clocked}.tr_outcm), abs(v(xcore.vcmfb) - {$clocked}.tr_gate)), abs(v(xp) - {$clocked}.tr_xp)), abs(v(xn) - {$clocked}.tr_xn)), abs(v(xsamp.xsh.gate) - {$clocked}.tr_gs)), abs(v(xsamp.xfp.gate) - {$clocked}.tr_gp)), abs(v(xsamp.xfn.gate) - {$clocked}.tr_gn))
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the operating point is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end

* run 1, voltage injection
alter iprp acmag = 0
alter iprn acmag = 0
alter vprp acmag = 1
alter vprn acmag = 1
ac dec 20 1k 10g
set run1 = $curplot

* run 2, current injection
alter vprp acmag = 0
alter vprn acmag = 0
alter iprp acmag = 1
alter iprn acmag = 1
ac dec 20 1k 10g

* differential half of each run
let v1 = ({$run1}.gxp - {$run1}.gxn)/2
let i1 = ({$run1}.vprp#branch - {$run1}.vprn#branch)/2
let v2 = (gxp - gxn)/2
let i2 = (vprp#branch - vprn#branch)/2
set wr_vecnames
set wr_singlescale
wrdata loop.dat i1 v1 i2 v2
.endc
.end
