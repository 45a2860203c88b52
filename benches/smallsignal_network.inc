* stage network for the small-signal benches, without phase_gen and the hold logic
* the deck adds the ota, its probes and the tie of the cmfb gate

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* input, common mode at half the supply, 1 kohm per leg
vcm cm 0 {vdd/2}
vsp sp cm dc 0 ac 0
vsn sn cm dc 0 ac 0 180
rinp sp vinp 1k
rinn sn vinn 1k

* source capacitance at the stage's inputs, csource from the deck
cinp vinp 0 {csource}
cinn vinn 0 {csource}

ib vdda ibias 20u

* fast pin and its complement, static at the deck's mode
.param fast=0
vfast fast 0 {fast*vdd}
vfastb fast_b 0 {(1-fast)*vdd}

* gated phases through 50 ohm, phi1d 0.3 ns after phi1e
* the clocked run starts in the sampling phase, where only the cmfb gate
* floats, so its op converges. dc values equal the time-zero values, and the
* deck alters them to hold one phase for op, ac and noise.
* period from the deck, 100 ns unless it sets another
.param period=100n
vp1e p1e 0 dc {vdd} pulse({vdd} 0 {period/2-1.5n} 0.5n 0.5n {period/2+1.5n} {period})
vp1eb p1eb 0 dc 0 pulse(0 {vdd} {period/2-1.5n} 0.5n 0.5n {period/2+1.5n} {period})
vp1d p1d 0 dc {vdd} pulse({vdd} 0 {period/2-1.2n} 0.5n 0.5n {period/2+1.5n} {period})
vp1db p1db 0 dc 0 pulse(0 {vdd} {period/2-1.2n} 0.5n 0.5n {period/2+1.5n} {period})
vp2g p2g 0 dc 0 pulse(0 {vdd} {period/2+0.5n} 0.5n 0.5n {period/2-2.5n} {period})
vp2gb p2gb 0 dc {vdd} pulse({vdd} 0 {period/2+0.5n} 0.5n 0.5n {period/2-2.5n} {period})
rp1e p1e phi1e 50
rp1eb p1eb phi1e_b 50
rp1d p1d phi1d 50
rp1db p1db phi1d_b 50
rp2g p2g phi2g 50
rp2gb p2gb phi2g_b 50

* references and capacitor network, code 16
xbias ibias vbnc vbp vbpc vcm_x vocm vdda vss bias
xsamp vinp vinn xp xn voutp voutn bfp bfn vcm_x phi1e phi1d phi1d_b phi2g phi2g_b vdda vss vddd fast fast_b sampler
xtrim xp xn bfp bfn vocm trim4 trim3 trim2 trim1 trim0 vddd vss trim_array
xwire xp xn voutp voutn bfp bfn phi1d phi1d_b phi2g phi2g_b vss wire_loads
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0

* sar dac stand-in, 2 pF a side
xclp voutp vss cap_cmim w=36.5u l=36.5u mm_ok=1
xcln voutn vss cap_cmim w=36.5u l=36.5u mm_ok=1

* dc ties of the nodes that float in the amplification phase
* the deck sets each source to the node's value at the end of its own clocked
* run, then corrects it in op passes for the leakage into the node, which is
* about 50 mV across 1 Gohm at tt and more than 1 V on the boost gates at
* ff_hot. 1 Gohm on 0.3 pF or more acts below 600 Hz, and noisy=0 keeps it
* out of .noise.
rtxp xp txp 1g noisy=0
rtxn xn txn 1g noisy=0
rtbsp xsamp.bsp tbsp 1g noisy=0
rtbsn xsamp.bsn tbsn 1g noisy=0
vtxp txp 0 {vdd/6}
vtxn txn 0 {vdd/6}
vtbsp tbsp 0 {vdd/2}
vtbsn tbsn 0 {vdd/2}

* the same for the gates of the bootstrapped phase-2 switches, which hold the
* boost charge while on
rtgs xsamp.xsh.gate tgs 1g noisy=0
rtgp xsamp.xfp.gate tgp 1g noisy=0
rtgn xsamp.xfn.gate tgn 1g noisy=0
vtgs tgs 0 0
vtgp tgp 0 0
vtgn tgn 0 0

* output midpoint, for the tie that the deck adds from the cmfb gate to tcm
* a plain tie of the gate leaves the dc output common mode in open loop, where
* a few tens of uV at the gate move it by more than 5 mV. The tie to the output
* midpoint, offset by the clocked run, closes that loop at dc as the refresh
* caps do.
rop voutp ocm 1g noisy=0
ron voutn ocm 1g noisy=0
vtoutcm ocm tcm {vdd/4}
