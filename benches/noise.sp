noise: input-referred differential sampled noise, .noise of the sampling and amplification networks
* written by benches/smallsignal_decks.py, edit that script and rerun it
.include spice/wire_loads.spice
.include benches/smallsignal_network.inc
.param csource=0.2p
.options method=gear reltol=1e-4
.options cshunt=1e-16
.options sparse

xcore xn xp voutp voutn vbp vbpc vbnc ibias vocm phi1e phi1e_b phi2g phi2g_b fast fast_b vdda vss ota_core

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

* charge held on the summing nodes when phi1e opens, over the signal capacitance
* vq = a*x - (csample*bs + cfeedback*bf + ctrim*u)/csignal, differential, with
* a = ctot/csignal measured in the deck; caps in fF from the sampler and trim
* array netlists at code 16
.param csample = {1.5*34.588*34.588 + 0.04*2*(34.588 + 34.588)}
.param cfeedback = {1.5*33.901*33.901 + 0.04*2*(33.901 + 33.901)}
.param ctrim = {16*(1.5*1.623*1.623 + 0.04*2*(1.623 + 1.623))}
.param csignal = {csample + cfeedback + ctrim}
esx qx 0 xp xn 1
esb qb qx xsamp.bsp xsamp.bsn {-csample/csignal}
esf qf qb bfp bfn {-cfeedback/csignal}
esu vq qf xtrim.u4p xtrim.u4n {-ctrim/csignal}

* rppd thermal noise check against a plain resistor of the same size
ipoly 0 poly dc 1n
xrpoly poly 0 0 rppd w=1u l=48u
iplain 0 plain dc 1n
rplain plain 0 12.5k

.control
save vdda voutp voutn xp xn xsamp.bsp xsamp.bsn xsamp.xsh.gate xsamp.xfp.gate xsamp.xfn.gate xcore.vcmfb ibias bfp bfn xtrim.u4p xtrim.u4n poly plain

* gate tie offset from the sink bias, so the outputs start near their common mode
op
let supply = v(vdda)
alter vtoutcm dc = supply/2 - v(ibias)
let poly_ohm = v(poly)/1n
let plain_ohm = v(plain)/1n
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
meas tran tr1_gate find v(xcore.vcmfb) at=4448n
meas tran was_tr1_outcm find outcm at=3948n
meas tran was_tr1_xp find v(xp) at=3948n
meas tran was_tr1_xn find v(xn) at=3948n
meas tran was_tr1_gate find v(xcore.vcmfb) at=3948n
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
meas tran tr2_gate find v(xcore.vcmfb) at=4498n
meas tran was_tr2_xp find v(xp) at=3998n
meas tran was_tr2_xn find v(xn) at=3998n
meas tran was_tr2_bsp find v(xsamp.bsp) at=3998n
meas tran was_tr2_bsn find v(xsamp.bsn) at=3998n
meas tran was_tr2_gs find v(xsamp.xsh.gate) at=3998n
meas tran was_tr2_gp find v(xsamp.xfp.gate) at=3998n
meas tran was_tr2_gn find v(xsamp.xfn.gate) at=3998n
meas tran was_tr2_outcm find outcm at=3998n
meas tran was_tr2_gate find v(xcore.vcmfb) at=3998n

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

* .noise runs only with every vector saved
delete all

* ctot/csignal from the divider, summing nodes floating and bottom plates on the input
alter vp1e dc = 0
alter vp1eb dc = {$start}.supply
alter vp1d dc = {$start}.supply
alter vp1db dc = 0
alter vp2g dc = 0
alter vp2gb dc = {$start}.supply
foreach key xp xn bsp bsn gs gp gn
  alter vt$key dc = {$clocked}.tr1_$key
end
alter vtoutcm dc = {$clocked}.tr1_outcm - {$clocked}.tr1_gate
op
let now_xp = v(xp)
let now_xn = v(xn)
let now_outcm = (v(voutp) + v(voutn))/2
foreach key xp xn outcm
  let e_$key = now_$key - {$clocked}.tr1_$key
  let vt_$key = @vt$key[dc]
  alter vt$key dc = vt_$key - e_$key
end
repeat 4
  set previous = $curplot
  op
  let now_xp = v(xp)
  let now_xn = v(xn)
  let now_outcm = (v(voutp) + v(voutn))/2
  let worst = 0
  foreach key xp xn outcm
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
alter vsp acmag = 0.5
alter vsn acmag = 0.5
ac lin 1 100k 100k
let bottom = -@esb[gain]*(v(xsamp.bsp) - v(xsamp.bsn)) - @esf[gain]*(v(bfp) - v(bfn)) - @esu[gain]*(v(xtrim.u4p) - v(xtrim.u4n))
let ctot_ratio = 0
let ctot_ratio = real(bottom/(v(xp) - v(xn)))
echo "ctot_ratio = $&ctot_ratio"
if ctot_ratio < 1 or ctot_ratio > 1.5
  echo "Error: ctot/csignal of $&ctot_ratio is outside 1 to 1.5"
  quit 1
end
alter esx gain = ctot_ratio
alter vsp acmag = 0
alter vsn acmag = 0

* sampling phase held, only the cmfb gate floats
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
let op_error_mv = 1e9
let op_error_mv = 1e3*max(max(max(abs((v(voutp) + v(voutn))/2 - {$clocked}.tr1_outcm), abs(v(xcore.vcmfb) - {$clocked}.tr1_gate)), abs(v(xp) - {$clocked}.tr1_xp)), abs(v(xn) - {$clocked}.tr1_xn))
echo "op_error_phi1_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the phi1 operating point is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end

* sampled charge noise, already input-referred
let onoise_total = -1
noise v(vq) vsp dec 20 10k 100g
let vn_phi1 = onoise_total
set phi1_noise = $curplot

* amplification phase held, ties set to its clocked values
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
let op_error_mv = 1e9
let op_error_mv = 1e3*max(max(max(max(max(max(abs((v(voutp) + v(voutn))/2 - {$clocked}.tr2_outcm), abs(v(xcore.vcmfb) - {$clocked}.tr2_gate)), abs(v(xp) - {$clocked}.tr2_xp)), abs(v(xn) - {$clocked}.tr2_xn)), abs(v(xsamp.xsh.gate) - {$clocked}.tr2_gs)), abs(v(xsamp.xfp.gate) - {$clocked}.tr2_gp)), abs(v(xsamp.xfn.gate) - {$clocked}.tr2_gn))
echo "op_error_phi2_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the phi2 operating point is $&op_error_mv mV from the clocked run, more than 5 mV"
  quit 1
end

* output noise at the end of the amplification phase
let onoise_total = -1
noise v(voutp, voutn) vsp dec 20 10k 100g
let vn_phi2 = onoise_total
set phi2_noise = $curplot

* rppd against a plain resistor over the same band, power per ohm
let onoise_total = -1
noise v(poly) vsp dec 1 1k 10k
let vn_poly = onoise_total
set poly_noise = $curplot
let onoise_total = -1
noise v(plain) vsp dec 1 1k 10k
let vn_plain = onoise_total
let vn_poly = {$poly_noise}.vn_poly
let rppd_noise_ratio = 0
if vn_poly > 0 and vn_plain > 0
  let rppd_noise_ratio = (vn_poly^2/{$start}.poly_ohm)/(vn_plain^2/{$start}.plain_ohm)
end
echo "rppd_noise_ratio = $&rppd_noise_ratio"
if rppd_noise_ratio < 0.9 or rppd_noise_ratio > 1.1
  echo "Error: rppd shows $&rppd_noise_ratio of the thermal noise of a plain resistor"
  quit 1
end

* phase 2 referred to the input through the gain of 2
let vn1 = {$phi1_noise}.vn_phi1
let vn2 = {$phi2_noise}.vn_phi2
if vn1 <= 0 or vn2 <= 0
  echo "Error: a noise run gave no result"
  quit 1
end
let vn_phi1_uvrms = 1e6*vn1
let vn_phi2_out_uvrms = 1e6*vn2
let vn_in_uvrms = 1e6*sqrt(vn1^2 + vn2^2/4)
echo "vn_phi1_uvrms = $&vn_phi1_uvrms"
echo "vn_phi2_out_uvrms = $&vn_phi2_out_uvrms"
echo "vn_in_uvrms = $&vn_in_uvrms"
.endc
.end
