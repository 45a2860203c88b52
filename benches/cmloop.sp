cmloop: common-mode loop gain in the sampling and amplification phases, Tian's probe at the cmfb gate
* written by benches/smallsignal_decks.py, edit that script and rerun it
.include spice/ota.spice
.include spice/boost.spice
.include spice/cmfb.spice
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
.param csource=0.2p
.options method=gear reltol=1e-4
.options cshunt=1e-16
* ota, boosters and cmfb as wired in ota_core, with the probe in the gate net
* the loop closes inside ota_core, so this deck runs the schematics even
* once ota_core is drawn
xota xn xp voutp voutn gcm gcp gcn foldp foldn fref vbp vbpf vbpc vbnc ibias fast fast_b vdda vss ota
xboostp foldp fref gcp vbp vbpf vdda vss boost
xboostn foldn fref gcn vbp vbpf vdda vss boost
xcmfb voutp voutn vcmfb vocm ibias phi1e phi1e_b phi2g phi2g_b vdda vss cmfb
vprb gcm vcmfb dc 0 ac 0
iprb 0 gcm dc 0 ac 0

* cmfb gate tie
* 100 Mohm, because the off switch of the cm section's gate line leaks about
* 1 nA at ff_hot, and against 1 Gohm the op then railed the outputs. With the
* 2.8 pF of sink gate on the node it still acts below 600 Hz
rtcm vcmfb tcm 100meg noisy=0

* differential dc path from each output to the summing node that feeds it back
* with the boosted ota's 61 to 65 dB the differential dc of the held network is
* open loop, and op then often fails; 10 Gohm closes that loop below 10 Hz
rfbp voutp xp 10g noisy=0
rfbn voutn xn 10g noisy=0

.control
save vdda voutp voutn xp xn xsamp.bsp xsamp.bsn xsamp.xsh.gate xsamp.xfp.gate xsamp.xfn.gate vcmfb ibias gcm vprb#branch

* gate tie offset from the sink bias, so the outputs start near their common mode
op
let supply = v(vdda)
alter vtoutcm dc = supply/2 - v(ibias)
set start = $curplot

* clocked run past start-up, node values at the end of the 45th sampling and amplification phases
option method=trap
tran 0.1n 4498n 0 0.2n
set clocked = $curplot
let outcm = (v(voutp) + v(voutn))/2
foreach key xp xn bsp bsn gs gp gn outcm gate
  let tr1_$key = 1e3
end
foreach key outcm xp xn gate
  let was_tr1_$key = -1e3
end
meas tran tr1_xp find v(xp) at=4448n
meas tran tr1_xn find v(xn) at=4448n
meas tran tr1_bsp find v(xsamp.bsp) at=4448n
meas tran tr1_bsn find v(xsamp.bsn) at=4448n
meas tran tr1_gs find v(xsamp.xsh.gate) at=4448n
meas tran tr1_gp find v(xsamp.xfp.gate) at=4448n
meas tran tr1_gn find v(xsamp.xfn.gate) at=4448n
meas tran tr1_outcm find outcm at=4448n
meas tran tr1_gate find v(vcmfb) at=4448n
meas tran was_tr1_outcm find outcm at=3948n
meas tran was_tr1_xp find v(xp) at=3948n
meas tran was_tr1_xn find v(xn) at=3948n
meas tran was_tr1_gate find v(vcmfb) at=3948n
foreach key xp xn bsp bsn gs gp gn outcm gate
  let tr2_$key = 1e3
end
foreach key xp xn bsp bsn gs gp gn outcm gate
  let was_tr2_$key = -1e3
end
meas tran tr2_xp find v(xp) at=4498n
meas tran tr2_xn find v(xn) at=4498n
meas tran tr2_bsp find v(xsamp.bsp) at=4498n
meas tran tr2_bsn find v(xsamp.bsn) at=4498n
meas tran tr2_gs find v(xsamp.xsh.gate) at=4498n
meas tran tr2_gp find v(xsamp.xfp.gate) at=4498n
meas tran tr2_gn find v(xsamp.xfn.gate) at=4498n
meas tran tr2_outcm find outcm at=4498n
meas tran tr2_gate find v(vcmfb) at=4498n
meas tran was_tr2_xp find v(xp) at=3998n
meas tran was_tr2_xn find v(xn) at=3998n
meas tran was_tr2_bsp find v(xsamp.bsp) at=3998n
meas tran was_tr2_bsn find v(xsamp.bsn) at=3998n
meas tran was_tr2_gs find v(xsamp.xsh.gate) at=3998n
meas tran was_tr2_gp find v(xsamp.xfp.gate) at=3998n
meas tran was_tr2_gn find v(xsamp.xfn.gate) at=3998n
meas tran was_tr2_outcm find outcm at=3998n
meas tran was_tr2_gate find v(vcmfb) at=3998n

* largest change of the tied values over the last 5 periods
let drift_mv = 0
let drift_mv = max(drift_mv, 1e3*abs(tr1_outcm - was_tr1_outcm))
let drift_mv = max(drift_mv, 1e3*abs(tr1_xp - was_tr1_xp))
let drift_mv = max(drift_mv, 1e3*abs(tr1_xn - was_tr1_xn))
let drift_mv = max(drift_mv, 1e3*abs(tr1_gate - was_tr1_gate))
let drift_mv = max(drift_mv, 1e3*abs(tr2_xp - was_tr2_xp))
let drift_mv = max(drift_mv, 1e3*abs(tr2_xn - was_tr2_xn))
let drift_mv = max(drift_mv, 1e3*abs(tr2_bsp - was_tr2_bsp))
let drift_mv = max(drift_mv, 1e3*abs(tr2_bsn - was_tr2_bsn))
let drift_mv = max(drift_mv, 1e3*abs(tr2_gs - was_tr2_gs))
let drift_mv = max(drift_mv, 1e3*abs(tr2_gp - was_tr2_gp))
let drift_mv = max(drift_mv, 1e3*abs(tr2_gn - was_tr2_gn))
let drift_mv = max(drift_mv, 1e3*abs(tr2_outcm - was_tr2_outcm))
let drift_mv = max(drift_mv, 1e3*abs(tr2_gate - was_tr2_gate))
if drift_mv > 1e5
  echo "Error: a tie value of the clocked run was not measured"
  quit 1
end
echo "drift_mv = $&drift_mv"
set wr_vecnames
set wr_singlescale

* sampling phase held, ties set to the clocked values of that phase
alter vp1e dc = {$start}.supply
alter vp1eb dc = 0
alter vp1d dc = {$start}.supply
alter vp1db dc = 0
alter vp2g dc = 0
alter vp2gb dc = {$start}.supply
foreach key xp xn bsp bsn gs gp gn
  alter vt$key dc = {$clocked}.tr1_$key
end
alter vtoutcm dc = {$clocked}.tr1_outcm - {$clocked}.tr1_gate

* gate tie corrected for leakage, the other nodes have switches beside them
op
let now_outcm = (v(voutp) + v(voutn))/2
foreach key outcm
  let e_$key = now_$key - {$clocked}.tr1_$key
  let vt_$key = @vt$key[dc]
  alter vt$key dc = vt_$key - e_$key
end
repeat 40
  set previous = $curplot
  op
  let now_outcm = (v(voutp) + v(voutn))/2
  let worst = 0
  foreach key outcm
    let e_$key = now_$key - {$clocked}.tr1_$key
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
let op_error_mv = 1e3*max(max(max(abs((v(voutp) + v(voutn))/2 - {$clocked}.tr1_outcm), abs(v(vcmfb) - {$clocked}.tr1_gate)), abs(v(xp) - {$clocked}.tr1_xp)), abs(v(xn) - {$clocked}.tr1_xn))
echo "op_error_phi1_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the phi1 operating point is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end

* run 1, voltage injection
alter iprb acmag = 0
alter vprb acmag = 1
ac dec 20 1k 10g
set run1 = $curplot

* run 2, current injection
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1k 10g

* record of both runs
let v1 = {$run1}.gcm
let i1 = {$run1}.vprb#branch
let v2 = gcm
let i2 = vprb#branch
wrdata loop_phi1.dat i1 v1 i2 v2

* amplification phase held, ties set to the clocked values of that phase
alter vp1e dc = 0
alter vp1eb dc = {$start}.supply
alter vp1d dc = 0
alter vp1db dc = {$start}.supply
alter vp2g dc = {$start}.supply
alter vp2gb dc = 0
foreach key xp xn bsp bsn gs gp gn
  alter vt$key dc = {$clocked}.tr2_$key
end
alter vtoutcm dc = {$clocked}.tr2_outcm - {$clocked}.tr2_gate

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
  let e_$key = now_$key - {$clocked}.tr2_$key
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
    let e_$key = now_$key - {$clocked}.tr2_$key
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
let op_error_mv = 1e3*max(max(max(max(max(max(abs((v(voutp) + v(voutn))/2 - {$clocked}.tr2_outcm), abs(v(vcmfb) - {$clocked}.tr2_gate)), abs(v(xp) - {$clocked}.tr2_xp)), abs(v(xn) - {$clocked}.tr2_xn)), abs(v(xsamp.xsh.gate) - {$clocked}.tr2_gs)), abs(v(xsamp.xfp.gate) - {$clocked}.tr2_gp)), abs(v(xsamp.xfn.gate) - {$clocked}.tr2_gn))
echo "op_error_phi2_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the phi2 operating point is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end

* run 1, voltage injection
alter iprb acmag = 0
alter vprb acmag = 1
ac dec 20 1k 10g
set run1 = $curplot

* run 2, current injection
alter vprb acmag = 0
alter iprb acmag = 1
ac dec 20 1k 10g

* record of both runs
let v1 = {$run1}.gcm
let i1 = {$run1}.vprb#branch
let v2 = gcm
let i2 = vprb#branch
wrdata loop.dat i1 v1 i2 v2
.endc
.end
