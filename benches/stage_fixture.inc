* bench fixture of the whole stage: supplies, bench phases, bias, source legs and load
* the deck sets the period and adds the signal source vsig (node sd), hold_req, rst_n and the trim code

.model hold_ctrl_vvp d_cosim(simulation="ivlng" sim_args=["$ROOT/build/hold_ctrl.vvp"] delay=100p)

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0

* input, common mode at half the supply moved by icm, rsource per leg
* (1 kohm unless a row sets it). the operating point is taken at half the
* supply, and the move follows in the first 0.2 us, well before any read
.param icm=0 rsource=1k
vcm cm 0 pwl(0 {vdd/2} 20n {vdd/2} 200n {vdd/2+icm})
esp sp cm sd 0 0.5
esn sn cm sd 0 -0.5
rinp sp vinp {rsource}
rinn sn vinn {rsource}

* bench phases, 2 ns gaps, 0.5 ns edges through 50 ohm
vp1 p1 0 pulse(0 {vdd} 0.5n 0.5n 0.5n {period/2-2.5n} {period})
vp2 p2 0 pulse(0 {vdd} {period/2+0.5n} 0.5n 0.5n {period/2-2.5n} {period})

* both phases high for the operating point, then phi2 falls in the first ns
* with every switch on, the cmfb caps, summing nodes and outputs are tied to
* vocm, vbn, vcm_x and the input, so the stage starts a few mV from its
* periodic state. Left floating, the operating point put the outputs near
* 1.1 V and the cmfb took 3 us to recover.
vs1 p1s p1 pwl(0 {vdd} 0.5n {vdd} 1n 0)
vs2 p2s p2 pwl(0 {vdd} 0.5n {vdd} 1n 0)
rp1 p1s phi1 50
rp2 p2s phi2 50

ib vdda ibias 20u

* fast pin, static at the deck's mode; the mode-change bench sets the two
* times at which it flips and flips back, which otherwise lie past every run
.param fast=0 fast_flip=1 fast_back=2
vfast fastd 0 pwl(0 {fast*vdd} {fast_flip} {fast*vdd} {fast_flip+1n} {(1-fast)*vdd}
+ {fast_back} {(1-fast)*vdd} {fast_back+1n} {fast*vdd})
rfast fastd fast 1k

xdut vinp vinn voutp voutn phi1 phi2 hold_req rst_n held ibias
+ trim4 trim3 trim2 trim1 trim0 fast vdda vddd vss sc_gain_stage

* sar dac stand-in, 2 pF a side
xclp voutp vss cap_cmim w=36.5u l=36.5u mm_ok=1
xcln voutn vss cap_cmim w=36.5u l=36.5u mm_ok=1
