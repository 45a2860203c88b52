core_loop: differential loop gain of the ota core alone in the amplification-phase network of kit capacitors, Tian's probe at its inputs
* written by benches/smallsignal_decks.py, edit that script and rerun it
.include spice/bias.spice
.options method=gear reltol=1e-4

vdda vdda 0 {vdd}
vss vss 0 0
ib vdda ibias 20u
xbias ibias vbnc vbp vbpc vcm_x vocm vdda vss bias

* amplification phase held
vphi1 phi1 0 0
vphi1b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2_b 0 0

* 10 MS/s bias
vfast fast 0 0
vfastb fast_b 0 {vdd}

* core with a probe in each input; xp feeds the inverting input for voutp
xcore gxn gxp voutp voutn vbp vbpc vbnc ibias vocm phi1 phi1_b phi2 phi2_b fast fast_b vdda vss ota_core
vprp gxp xp dc 0 ac 0
vprn gxn xn dc 0 ac 0 180
iprp 0 gxp dc 0 ac 0
iprn 0 gxn dc 0 ac 0 180

* feedback network at code 16 without its switches, sizes from the sampler and trim array
* netlists: cs bottom plates shorted, cf main and the selected trim units on the
* outputs, idle units on vocm
xcsp xp bs cap_cmim w=34.588u l=34.588u mm_ok=1
xcsn xn bs cap_cmim w=34.588u l=34.588u mm_ok=1
xcfp xp voutp cap_cmim w=33.901u l=33.901u mm_ok=1
xcfn xn voutn cap_cmim w=33.901u l=33.901u mm_ok=1
xusp_0 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_1 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_2 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_3 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_4 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_5 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_6 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_7 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_8 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_9 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_10 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_11 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_12 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_13 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_14 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusp_15 xp voutp cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_0 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_1 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_2 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_3 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_4 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_5 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_6 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_7 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_8 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_9 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_10 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_11 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_12 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_13 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_14 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xusn_15 xn voutn cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_0 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_1 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_2 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_3 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_4 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_5 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_6 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_7 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_8 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_9 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_10 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_11 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_12 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_13 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuip_14 xp vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_0 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_1 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_2 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_3 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_4 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_5 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_6 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_7 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_8 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_9 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_10 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_11 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_12 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_13 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1
xuin_14 xn vocm cap_cmim w=1.623u l=1.623u mm_ok=1

* sar dac stand-in, 2 pF a side
xclp voutp vss cap_cmim w=36.5u l=36.5u mm_ok=1
xcln voutn vss cap_cmim w=36.5u l=36.5u mm_ok=1

* output midpoint
rop voutp ocm 1g noisy=0
ron voutn ocm 1g noisy=0

* cmfb gate tie
* the gate follows the output midpoint, less vocm - vbn as the refresh caps
* set it in steady state, so the dc output common mode is in closed loop. The
* deck trims vcmoff until that common mode sits at vocm, because leakage
* through the tie moves it. A b source, since the output terminals of an e
* source would load the 0.5 Gohm midpoint.
rtcm xcore.vcmfb tcm 1g noisy=0
btcm tcm 0 v = v(ocm) + v(ibias) - v(vocm) + v(cmoff)
vcmoff cmoff 0 0

* shorted cs bottom plates on vocm
rtbs bs vocm 1g noisy=0

* summing nodes
* 10 Gohm from each output closes the differential dc loop, as in the loop
* bench. The deck trims the 1 Gohm tie until the summing-node common mode sits
* at vcm_x, because the input pair's gate leakage moves it by some 50 mV.
rfbp voutp xp 10g noisy=0
rfbn voutn xn 10g noisy=0
rtxp xp tx 1g noisy=0
rtxn xn tx 1g noisy=0
vtx tx 0 {vdd/6}

.control
save voutp voutn xp xn bs vcm_x vocm gxp gxn vprp#branch vprn#branch

* ties corrected for leakage
op
repeat 6
  let tie = @vtx[dc]
  alter vtx dc = tie - 1.1*((v(xp) + v(xn))/2 - v(vcm_x))
  let offset = @vcmoff[dc]
  alter vcmoff dc = offset + (v(voutp) + v(voutn))/2 - v(vocm)
  op
end

* operating point against its ties
let op_error_mv = 1e9
let op_error_mv = 1e3*max(max(abs((v(xp) + v(xn))/2 - v(vcm_x)), abs(v(bs) - v(vocm))), abs((v(voutp) + v(voutn))/2 - v(vocm)))
echo "op_error_mv = $&op_error_mv"
if op_error_mv > 5
  echo "Error: the operating point is $&op_error_mv mV from its ties, more than 5 mV"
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
