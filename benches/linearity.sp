linearity: whole stage, held gain at half and full scale from steady input levels
.param period=100n
.include spice/sc_gain_stage.spice
.include spice/wire_loads.spice
.include spice/hold_ctrl.spice
.include benches/stage_fixture.inc
.options method=gear reltol=1e-4

* differential input levels, each held for five samples and changed in the
* middle of phi2, so that every sample sees one level
.param t1={21.75*period}
.param t2={26.75*period}
.param t3={31.75*period}
vsig sd 0 pwl(0 -0.1 {t1} -0.1 {t1+1n} 0.1 {t2} 0.1 {t2+1n} -0.2 {t3} -0.2 {t3+1n} 0.2)

* run, not held, code 16
vhold hold_req 0 0
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

.save v(voutp) v(voutn) v(xdut.xcore.foldp) v(xdut.xcore.foldn)
.control
tran 0.1n 3.7u
let vout_d = v(voutp) - v(voutn)

* drift, the held output of samples 17 and 19 at the first level
let early = 1
let late = -1
meas tran early find vout_d at=1.7955u
meas tran late find vout_d at=1.9955u
let drift_uv = 1e6*abs(late - early)
echo "drift_uv = $&drift_uv"

* held output, 45 ns after the bench phi2 edge of the last two samples of each level
let read_ok = 1
let neg_half_a = 1e9
let neg_half_b = 1e9
let pos_half_a = 1e9
let pos_half_b = 1e9
let neg_full_a = 1e9
let neg_full_b = 1e9
let pos_full_a = 1e9
let pos_full_b = 1e9
meas tran neg_half_a find vout_d at=2.0955u
meas tran neg_half_b find vout_d at=2.1955u
meas tran pos_half_a find vout_d at=2.5955u
meas tran pos_half_b find vout_d at=2.6955u
meas tran neg_full_a find vout_d at=3.0955u
meas tran neg_full_b find vout_d at=3.1955u
meas tran pos_full_a find vout_d at=3.5955u
meas tran pos_full_b find vout_d at=3.6955u
if abs(neg_half_a) > 1 or abs(neg_half_b) > 1
  let read_ok = 0
end
let step_uv = 1e6*abs(neg_half_b - neg_half_a)
if step_uv > 20
  echo "Error: the held output at level neg_half moved $&step_uv uV between its last two samples"
  quit 1
end
let neg_half = (neg_half_a + neg_half_b)/2
if abs(pos_half_a) > 1 or abs(pos_half_b) > 1
  let read_ok = 0
end
let step_uv = 1e6*abs(pos_half_b - pos_half_a)
if step_uv > 20
  echo "Error: the held output at level pos_half moved $&step_uv uV between its last two samples"
  quit 1
end
let pos_half = (pos_half_a + pos_half_b)/2
if abs(neg_full_a) > 1 or abs(neg_full_b) > 1
  let read_ok = 0
end
let step_uv = 1e6*abs(neg_full_b - neg_full_a)
if step_uv > 20
  echo "Error: the held output at level neg_full moved $&step_uv uV between its last two samples"
  quit 1
end
let neg_full = (neg_full_a + neg_full_b)/2
if abs(pos_full_a) > 1 or abs(pos_full_b) > 1
  let read_ok = 0
end
let step_uv = 1e6*abs(pos_full_b - pos_full_a)
if step_uv > 20
  echo "Error: the held output at level pos_full moved $&step_uv uV between its last two samples"
  quit 1
end
let pos_full = (pos_full_a + pos_full_b)/2
if read_ok = 0
  echo "Error: a held output read failed"
  quit 1
end

* gains from the differences, so the offset cancels
let gain_half = (pos_half - neg_half)/0.2
let gain_full = (pos_full - neg_full)/0.4
let compression_pct = 100*(gain_half - gain_full)/gain_half
echo "gain_half = $&gain_half"
echo "gain_full = $&gain_full"
echo "compression_pct = $&compression_pct"
if abs(compression_pct) > 0.05
  echo "Error: the gain at full scale is $&compression_pct % below the gain at half scale, more than 0.05 %"
  quit 1
end

* lowest fold node and output at the full-scale reads
meas tran foldp_neg find v(xdut.xcore.foldp) at=3.1955u
meas tran foldn_neg find v(xdut.xcore.foldn) at=3.1955u
meas tran foldp_pos find v(xdut.xcore.foldp) at=3.6955u
meas tran foldn_pos find v(xdut.xcore.foldn) at=3.6955u
meas tran outp_neg find v(voutp) at=3.1955u
meas tran outn_pos find v(voutn) at=3.6955u
let fold_min_v = min(min(foldp_neg, foldn_neg), min(foldp_pos, foldn_pos))
let out_min_v = min(outp_neg, outn_pos)
echo "fold_min_v = $&fold_min_v"
echo "out_min_v = $&out_min_v"
.endc
.end
