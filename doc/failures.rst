Design failures
===============

Each failure met while building the stage, with its cause and its fix. The
run named with each is the one that showed it.

Odd finger counts in mirrors
----------------------------

A 20 um / 0.6 um PMOS reference carried 20.2 uA with ng=1 and 29.3 uA with
ng=2 at the same bias, in a two-transistor ngspice run at tt. The kit's MOS
subcircuit takes a different branch for odd finger counts, so a mirror with
an odd count on one side does not copy. Every mirrored or matched device now
has an even finger count.

DC gain below the budget
------------------------

The first OTA, with 0.26 um and 0.3 um devices in the sinks and cascodes,
gave 38.9 dB open-loop gain at tt in an ac run of ota_core with 2 pF loads.
The intrinsic gain gm/gds of sg13_lv is 15 to 25 for NMOS and 17 to 40 for
PMOS at 0.2 to 0.4 V of Vds, well below what a 60 dB folded cascode needs.
Sinks and NMOS cascodes at 1 um and PMOS sources and cascodes at 0.6 um and
0.5 um raised it to 44.1 dB with a unity-gain frequency of 141 MHz. The
static gain loss of a 44 dB loop is about 1.4%, so Cf main was set to
Cs - 31 Cu instead of Cs - 18 Cu to keep code 16 at a gain of 2.000 at tt.

The low gain then showed in the settle and sine benches (below). Each NMOS
cascode gate is now driven by a five-transistor boost amplifier with a PMOS
input pair, referenced to a copy of the bias cascode diode, and the PMOS
cascodes went to 1 um. The open-loop gain is 64.5 dB at tt, 63.4 dB at
ss_cold, 61.3 dB at ss_hot and 64.8 dB at ff_hot, from an ac run of the OTA
and bias with an ideal common-mode loop and 2.5 pF loads. Cf main is now
Cs - 19.6 Cu (1.153 pF), which gave a closed-loop gain of 2.0001 at tt in the
settle bench's held phase. That figure was read from one output level and
held the stage's offset (see Gain at code 16 read with the offset).

Gain at code 16 read with the offset
------------------------------------

Cf main was set from the settle bench's held output, 0.45002 V for a 0.225 V
input at tt, which counts the output offset of the stage as gain. The whole
sign-off run then gave code 18 for all three mismatch samples at tt, with
gains of 2.0210 at code 8 and 1.9886 at code 24 from two levels each (trim
bench), so code 16 gave about 2.0045, and the sine bench at tt gave 0.140%
FS. Cf main went from Cs - 19.6 Cu to Cs - 17.3 Cu (27.735 um side), the
2.3 units that take 0.22% off the gain.

Bias held at zero current
-------------------------

The startup bench at tt (supply ramp over 0.5 us, clocks running) ended
with vbnc at 36 mV and vbp at 1.03 V after 5 us. The NMOS cascode bias is fed
from the PMOS reference and the PMOS reference from a mirror whose cascode is
gated by vbnc, so the bias has a stable state with no current. A short
start-up NMOS from vbp to the mirror's cascode node, gated by ibias, now
pulls vbp down while the bench current lifts ibias to the rail. In operation
its gate sits 4 mV below its source at tt (bias operating point), so it is
off. With it the startup bench at tt settles in 2.50 us.

Outputs relax in the sampling phase
-----------------------------------

The settle bench at tt with a 0.41 V differential input step moved the
output only 0.791 V, so the bench refused the run. With 44 dB of gain the
OTA's output resistance is low, and the floating outputs relaxed toward zero
during the 48 ns sampling phase, by about 7% at tt and 19% at ss_hot. A
0.45 V input step (12.5% beyond full scale) still moved the output only
0.7997 V at ss_hot. The boosted cascodes fix the cause, and the settle bench
at ss_hot gave 40.5 ns with them in a run of the settle bench at that corner.

Gain error at ss_hot
--------------------

The sine bench at code 16 gave 0.569% FS at ss_hot against 0.047% at tt,
0.067% at ss_cold and 0.050% at ff_hot, with the 44 dB OTA. The closed-loop
gain follows the OTA's DC gain, which is lowest at ss_hot, and Cf main was
set for code 16 at tt. The boosted cascodes hold the DC gain above 61 dB at
every corner, which reduces the spread.

Noise above the limit
---------------------

The noise bench at tt gave 122.3 uVrms at 27 C and 132.7 uVrms at 85 C
with the first OTA. The amplification phase alone gave 97 and 105 uV at the
input against about 84 uV in the budget. About 25 uV of that is flicker noise
of the OTA between 10 kHz and 1 MHz, which the budget did not count, and the
noise factor of the sinks and current sources is higher than the budget's
3.5. Sinks at 2 um (gm/ID about 13) and a wider input pair brought it to
118.9 and 129.4 uVrms, still above the limit at 85 C. Two further variants
were simulated and dropped: 0.5 pF on the boost outputs (126.4 uVrms at 85 C,
settling 46.2 ns at ss_hot) and sinks at 3 um with the PMOS sources at
1.2 um (120.9 uVrms at 85 C, still 1.1 mV outside the settling band at 48 ns
at ss_hot). The row stayed open.

The row was met by lowering the noise factor of the OTA. The sinks went from
380 uA to 320 uA a side and the PMOS current sources from 220 uA to 160 uA,
which lowers their gm against the pair's, and the input pair went from
l=0.26 to l=0.16, which takes gate capacitance off the summing nodes and so
lowers the sampled noise. Together with the headroom fix below, the noise
bench at tt gives 103.5 uVrms at 27 C and 113.8 uVrms at 85 C. The
following variants were simulated at 85 C and dropped.

======================================================  ============
variant, each with the headroom fix                      uVrms, 85 C
======================================================  ============
headroom fix alone                                       124.2
tail at 340 uA, sources at 200 uA                        121.6
sinks at 340 uA, sources at 180 uA                       119.9
sinks at 340 uA, sources at 180 uA, pair at l=0.16       115.7
sinks at 320 uA, sources at 160 uA                       117.7
the same with the pair at 160 um                         118.5
the same with the pair at l=0.2                          115.0
======================================================  ============

The wider pair lowered the amplification-phase noise but raised the sampled
noise by more, through its gate capacitance.

Compression at full scale at 1.08 V
-----------------------------------

At ss_hot the held gain for a full-scale input (0.4 V differential) was
0.39% below the gain at half scale, and 0.10% below at ss_cold (linearity
bench, code 16). The fold nodes sat at 0.28 to 0.30 V, so at the low output
extreme (0.34 V a side at 1.08 V) the NMOS cascode had about 0.05 V across
it against a Vdsat near 0.15 V. The PMOS cascode at the high extreme
(0.74 V) was in triode as well, because its current source took 0.26 V. A DC
sweep of the OTA alone at ss_hot gave 39 dB of incremental gain at the
extremes against 61 dB at the centre.

The NMOS cascode bias resistor went from 48 um to 29 um, which moves the
fold nodes and the drains of every NMOS reference to about 0.2 V together,
so the sinks still copy the reference at its own Vds. The PMOS cascode bias
resistor went from 48 um to 30 um, and the reference cascode xprc took the
density and length of the OTA's PMOS cascodes (60 um at 1 um), so the
current sources sit near 0.2 V and copy the reference at its Vds. Both
output cascodes are twice as wide, for a lower Vdsat. The linearity bench
then gives 0.027% at ss_hot and 0.005% at ss_cold with the noise change
above. A first attempt that lowered only the boost amplifiers' fold-node
reference left the sinks at a lower Vds than the reference that they copy,
which moved the output common mode 24 mV up at ss_hot and left 0.09% of
compression there.

Settling tail of the boosted cascodes
-------------------------------------

With the boost amplifiers the output settles onto a slow tail of about
+0.2 mV between 35 and 48 ns at tt and ss_cold, against a 0.22 mV band, so
the settle bench at ss_cold gave 43.3 ns. The tail has the shape of a slow
pole-zero doublet of the boost loop, but its cause is not confirmed, and
halving the length of the boost mirror did not change it. The
sine bench at tt went from 0.048% to 0.132% FS in the same run, with Cf main
still at its earlier 27.70 um side.

The cause was found once the step came after start-up, when the stage at
ss_hot stayed 0.29 mV outside the band at 48 ns with a time constant of 7 to
8 ns below 3 mV. It is the output swing, not a doublet at the balanced
point. An ac run of the OTA, boosters and bias in the amplification-phase
network at ss_hot gave the boost loop a unity gain of 165 MHz against 44 MHz
for the main loop with the outputs balanced. With one output at 0.34 V, the
low end of the swing, the fold nodes at 0.30 V left that side's NMOS cascode
0.12 V into triode. Its boost loop gain fell from 10.7 to 3.0 with unity gain
at 31 MHz, and the closed loop showed a pole and zero at 24 and 30 MHz, so
the booster settled at its own output pole. A first fix narrowed the
fold-node reference device from 10 um to 5 um, which put the fold nodes near
0.24 V and gave 36.1 ns at ss_hot with the step after start-up (settle deck
with the step 30 periods later). The stage now takes the fold nodes to 0.2 V
through the bias instead (Compression at full scale at 1.08 V), with the
reference device back at 10 um, and the settle bench at ss_hot gives the
figure in the design review (D2).

Hold bench frozen during start-up
---------------------------------

The whole sign-off run with the boosted OTA gave a droop of 0.777 mV at
ff_hot against 0.4 mV. The bench froze the stage in phase 2 of the fourth
sample, 0.45 us after its operating point, while the stage was still
starting up (the startup bench gives 3.3 us at ff_hot), and the output
fell 2.7 mV in the 200 ns after held. The hold request now comes in the
44th sample, at 4.4 us, and the same bench at ff_hot gives 0.010 mV over
the 10 us from held (hold run at ff_hot). The old figure of 0.043 mV came
from the same early freeze with the first OTA.

Operating point of the trim deck at ff_hot
------------------------------------------

In the same run the trim deck of the third mismatch sample at ff_hot
stopped before its transient began: the transient operating point with
10 ns steps did not converge. Short runs of the operating point alone, on
all twelve trim decks of the run, converged with 1 ns or 2 ns steps and with
a 2 us supply ramp; the plain DC iterations failed on the third sample at
tt. The deck now takes 1 ns steps, and the trim bench at ff_hot gives codes
of 18 and a gain error of 0.012% at most (trim run at ff_hot).

Operating point at ss_cold
--------------------------

The sine bench at ss_cold stopped with a singular matrix at the internal
node of a vcm_x divider resistor, before the transient began. A 1 Tohm shunt
on every node (ngspice option rshunt) lets the operating point converge, and
the sine bench then gives 0.067% FS at ss_cold. The tt figures were not
compared with and without the shunt.

Common-mode gate tie in the small-signal benches
------------------------------------------------

A plain tie of the CMFB gate to its transient value failed the 5 mV check
of the loop bench at tt, with the output common mode 17.7 mV away. A few tens
of microvolts at that gate move the open-loop output common mode by more
than that. The small-signal decks now tie the gate to the midpoint of the
outputs through two noiseless 1 Gohm resistors, offset by the transient's
value, which closes the common-mode loop at DC as the refresh capacitors do.

One co-simulated logic instance per deck
----------------------------------------

ngspice stopped with a segmentation fault when a deck held two d_cosim
instances of the Icarus image. Every deck holds one instance of the hold
logic.

Missing Icarus image passes silently
------------------------------------

With build/hold_ctrl.vvp absent, d_cosim left freeze and held stuck and
ngspice still exited 0. The Makefile builds the image before any
simulation, and the hold bench fails because held never rises.

ngspice lowercases the path of the d_cosim image on the model line, so a
checkout under a path with capitals fails in the same way (seen in a copy
under /tmp/CapTest, where freeze never rose). .ci/run refuses such a path.

Tie correction at ff_hot
------------------------

In the first whole sign-off run the loop and cmloop benches at ff_hot
stopped with the operating point 11.4 mV and 10.3 mV from the clocked run.
The gate of the bootstrapped plate switch and the Cs bottom plate that it
follows leak into each other, and twelve secant steps on each tie alone did
not settle them. Forty steps bring the loop bench at ff_hot to 0.2 mV.

Figures read during start-up
----------------------------

Every whole-stage bench read its figure during the stage's start-up. The
operating point that ngspice finds at time zero, with both phases low, leaves
the CMFB capacitors, the summing nodes and the refresh capacitors floating,
so their charge comes from leakage. At tt it put the output common mode at
1.10 V and the CMFB gate at 0.14 V, and the SC loop, which removes about a
quarter of a common-mode error in each period, took about 3 us to pull the
output common mode within 0.1 mV of its periodic value (a run of the offset
deck to 6 us at tt, nominal devices). The settle bench, which made its step
at 1.05 us, and the sine bench, which sampled from 0.3 us, gave start-up
figures. At ss_hot, where the low output sits near the NMOS cascodes'
saturation edge, the held differential output still moved by 56 uV between
samples 12 and 14 with a constant input, because a common-mode error of a few
mV there moves the differential output by about a sixth of it.

The fixture now holds both bench phases high for the operating point and
lets phi2 fall in the first nanosecond. With every switch on, the CMFB
capacitors are charged between vocm and vbn, the summing nodes sit at vcm_x
and the outputs near the input common mode, so the stage starts within about
25 mV of its periodic common mode (a run of the offset deck to 3 us at tt).
Each whole-stage deck reads after 12 periods and prints drift_uv, the change
of the held output between two reads two periods apart at the same input,
and stops when it is above 20 uV, a tenth of the 0.05% band of a 0.4 V
output. At 20 periods the drift figures of a whole sign-off run were 0.4 uV
at most, and at 12 periods the settle bench gives 6.6 uV at ss_hot. The
small-signal decks read their ties after 45 periods and stop when a tied node
moved more than 1 mV over the last five. A shorter version that started the
small-signal network with both phases high and read after 30 periods failed
at ss_cold, where the held sampling phase of the cmloop deck converged 170 mV
from the clocked run, so it was dropped. The clocked run of the cmloop deck
at tt stopped with too small a time step at 3.25 us, and that of the loop
deck at ss, 85 C with the bcs passives at the first phase-2 edge, both in
trouble at vinp, which in the small-signal network sees only the 1 kohm leg
and the TGs. A largest step of 0.2 ns cured the first but not the second,
and 0.2 pF of source capacitance on each input took the second past 300 ns,
but the whole CI run that followed stopped the boostloop deck at tt in the
same way at 4.35 us. That deck ran through with 2 pF on each input, with the
clocked run at reltol 1e-3 and with trapezoidal integration; reltol 1e-3
then failed the drift check of the loop and noise decks at tt (1.3 and
3.7 mV). With 2 pF on the inputs of every deck, the next whole CI run
passed the boostloop deck at every corner but put the cmloop deck's held
sampling phase at ss_cold 270 mV from its clocked run, an operating point
that ngspice reached only through its transient fallback. Each deck now sets
its own source capacitance to a value with which it ran at every corner in a
whole CI run: 2 pF for boostloop, 0.2 pF for loop, cmloop and noise. The
step bound stays. This leaves the clocked runs of the small-signal network
numerically fragile, and a change to the network can bring the failure back.
With 2 pF the noise bench at tt gave 107.7 and 118.3 uVrms at 27 and 85 C,
against 107.4 and 117.8 with 0.2 pF.

Model without memory
--------------------

The first model bench at tt (signoff sim of the model bench, before the
memory term) put the model 0.052% of full scale above the transistors at the
read instant, against the 0.03% row. The transistors ended the settle step at
449.825 mV, while two samples at the same DC level gave 450.242 mV, and the
output stayed at 449.824 mV through the settle bench's 1 us hold. The sampled
charge on the Cs and Cf bottom plates was the same in both runs to 0.2 uV, so
each sample keeps about 430 ppm of its distance from the previous one, which
the outputs carry because they are not reset. The model now carries a memory
term, measured from the large step of the parameter run and the DC sample that
follows it, and the model bench gave 0.0036% at tt.

A doublet in the tau fit
------------------------

At ss_cold the same run fitted a closed-loop time constant of 5.77 ns and
the model missed by 0.23% of full scale. The small step there settles with
about 2.4 ns down to some 1% of the step and then with a tail near 9 ns, the
doublet of the gain-boost loops, and the fit had used the error from 0.3% to
0.003% of the step. Fitting from 10% to 1% gives 2.9 ns at ss_cold and the
same figure as before at the other corners (2.45 ns at tt), and the model
bench then gave 0.0062% at ss_cold and 0.015% at ss_hot.

A planted tail fault that stops the stage
-----------------------------------------

The planted circuit fault was first the OTA's tail at half its width, which
halves the slew rate. In signoff sim runs of a patched copy the settle bench
gave 45.04 ns at tt and 43.7 ns at ff_hot, and stopped at its drift check at
ss_cold (177 uV) and ss_hot (3436 uV), because the sinks then carry some
75 uA a side more than the pair and sources leave them, which the CMFB cannot
take at the slow corners. A row with no value at two corners is not a miss
to sign-off, so the fault stays as a listed miss, and a slipped decimal point
in the trim unit capacitor, which moves the model's unit ratio and drops the
gain to about 1.25, fails function_typical with 16.5% of full scale at tt.

Faults that only stopped the benches
------------------------------------

The sink and tail faults were listed misses, because each patched stage
never became periodic at some corner and the whole-stage decks then stopped
at their drift check with no figure, which sign-off does not count as a row
going from pass to fail. Every deck now prints its drift and carries on, and
rows of the project's own hold the drift at 20 uV for the whole-stage decks
and 1 mV for the ties of the small-signal decks. Where the output has not
entered the 0.05% band by the end of the amplification phase, the settle
post gives the phase's length as settle_ns, a lower bound said so beside it,
and the output step is a figure of its own (settle_step, at least 0.8 V)
instead of a refusal. In a faults run (signoff run --only faults) the sink
fault then gave settle_ns = 48 at every corner, a lower bound with the
output 2.3 to 6.9 mV from its final value at the end of the phase, a step
of 0.29 to 0.50 V and a drift of 1.2 to 18 mV.

Input common mode below half the supply
---------------------------------------

With the input common mode 50 mV below half the supply, the sine deck at
ss_cold stopped before its first time step: dynamic and true gmin stepping
and source stepping failed, and ngspice's transient operating point stopped
with too small a time step. The fixture takes its operating point with both
phases high, so the input, the Cf bottom plates and the outputs are joined
through the on switches, and a low input put that joined network where
Newton's method did not find the solution. The stage itself works there:
with the operating point taken at half the supply and the common mode moved
to its value in the first 0.2 us, the same run gave 0.032% of full scale and
a drift of 3.5 uV (signoff sim of the sine bench at ss_cold, icm = -0.05).
The fixture now starts every deck that way, and rows of the project's own
run the sine at 50 mV either side of half the supply at every corner. Each
operating point of these decks is found by ngspice's dynamic gmin stepping,
as at half the supply.

Newton's method alone does not find that operating point. Three attempts
were run at tt on the settle deck's operating point, with gmin and source
stepping and the transient operating point switched off
(gminsteps=0 srcsteps=0 notrop), each with ngspice by hand on the deck that
signoff sim wrote:

- no starting values: every node went to NaN in the first iterations, and
  ngspice stopped with "timestep too small";
- 2000 iterations instead of 100 (itl1): the same;
- starting values (.nodeset) from the gmin-stepped solution: all 210 nodes
  that ngspice printed, or the 42 nets of the fixture and of the stage's own
  level, converged directly; the 16 bias, summing-node and phase nets, the
  supplies and phases, or those with the outputs and the Cf bottom plates
  (up to 22 nets) did not.

Starting values of 42 nets would have to follow every corner, supply and
code, so the decks keep gmin stepping, which converged at every corner and
at both ends of the input common-mode range in the runs since the fixture
took its operating point at half the supply. In the whole CI run of commit
827bf3e no whole-stage deck reached source stepping or the transient
operating point (their logs read for both).

A transient operating point in the cmloop deck
----------------------------------------------

Sign-off noted that an operating point of the cmloop bench converged only by
ngspice's transient fallback. The deck trims its ties with forty operating
points a phase, each started again from gmin stepping, and at ss_cold one of
them failed gmin and source stepping (signoff sim of the cmloop bench at
ss_cold, ss_hot and ff_hot). The passes now end once every tied node is within
10 uV of its clocked value. The same run then took 16 analyses instead of 90,
with no transient operating point, and the margin stayed at 90.18 deg.

With the input TGs and top-plate switches twice as wide (Memory from the
sampling phase at the slow corners), the whole CI run of commit 827bf3e
flagged the cmloop bench again at ss_cold. Its log shows two operating
points that failed gmin and source stepping and were found by the transient
fallback: the one at the start of the clocked run, and the first one of the
sampling phase's tie passes. Every later pass, and the operating points
under both AC analyses, converged by gmin stepping, and the margin was
90.19 deg. A run of that deck with gminsteps=100 and srcsteps=100 (ngspice
by hand on the deck that the CI run wrote) did worse: the transient fallback
itself then failed. The bench stays as it is, with this written down; its
figure rests on true operating points.

Memory of the previous sample
-----------------------------

The first sample after a step from -0.225 V to +0.225 V in read 0.418 mV
below a later sample of the same input at tt (0.353 mV at ss_hot, 0.482 mV
at ff_hot), which is 390 to 540 ppm of the 0.9 V move, against 0.2 mV for
the memory row (signoff sim of the memory bench at those corners, extracted
core). The error stayed through a 1 us hold (Model without memory), so it
was not settling.

The cause was found in two transients at tt with the stimulus of the
memory deck, one with the step and one at +0.225 V throughout, with
zero-volt sources in series with the OTA inputs and the top-plate switches
and their currents integrated by the simulator. Half a nanosecond before
the phi2 edge the differential charge on the Cs, Cf and trim-unit plates of
the summing nodes was the same in both runs to 0.009 fC, so the sampling
phase, the shorted Cs plates and the trim switches carried no memory. At
the read instant the step run held 0.51 fC more, and the same 0.51 fC had
gone through the OTA input pins. The top-plate switches passed the same
charge in both runs to 0.0001 fC, although the phi2 edge took xp to -19 mV
in the step run, so neither their channels nor their junctions lost charge.

The error was linear in the step (463 ppm for a step from -0.1 V to
+0.1 V) and did not move with reltol 1e-5, steps of at most 0.02 ns,
trapezoidal integration or the input pair's gate current switched off in
its model (463 to 464 ppm, memory deck at tt). It came from the drawn core.
The core's schematic gave 115 ppm, and the extracted core without the
wiring capacitance of its input nets gave 83 ppm. The summing nodes are
reset to vcm_x in phi1 while the outputs float at the previous sample, so
any capacitance from a summing node straight to an output holds that
sample's charge when the top-plate switch opens and hands it to the output
in phi2. The share kept is about the difference between such capacitance to
the own output and to the other output, over Cf. In the drawn core the
metal3 column of each input ran 1.9 um from the column of its own output,
for 0.55 and 0.38 fF against 0.13 fF to the other output, or about
280 ppm. The remaining 80 to 115 ppm, which the schematic core shows as
well, was not traced further. It is likely capacitance inside the OTA to
nodes that follow the output, such as the fold nodes, which moved 1.2 mV
for a 0.45 V output.

The fix is in the layout, and the outputs stay unreset.

=============================================================  ======  =======  ======  ======
memory bench, mV (extracted core)                              tt      ss_cold  ss_hot  ff_hot
=============================================================  ======  =======  ======  ======
before, each input column beside its own output's              0.418            0.353   0.482
attempt 1, each input column beside the other output's         0.222            0.196
attempt 2, the boost diode columns between inputs and outputs  0.0996  0.0708   0.0798  0.132
=============================================================  ======  =======  ======  ======

The first attempt reversed the share (-246 ppm at tt) and missed at tt. In
the second each input column couples 0.12 fF to each output, and the row is
met at the four corners.

Memory from the sampling phase at the slow corners
--------------------------------------------------

With Cs, Cf and the trim unit 1.5 times larger (Noise margin against
settling), the whole CI run of commit 67f4098 gave 0.324 and 0.239 mV on
the memory row at ss_cold and ss_hot, against 0.106 and 0.103 mV at tt and
ff_hot. The error was flat from 35 to 47 ns after the phi2 edge, so it was
not settling of the amplification phase. A run of the memory deck at
ss_cold with the plates of Cs and Cf saved (ngspice by hand on the deck
that the CI run wrote) showed the sampling phase unfinished: when phi1d
opened, the voltage across Cs and across Cf differed by about 0.16 mV
differential between the step sample and a later sample of the same input,
which accounts for the whole 0.32 mV at the output. The Cf bottom plate
starts each sampling phase at the previous output, so what is left of that
start when phi1d opens is a share of the previous sample. Across 30 to
40 ns the difference fell with a time constant of 5.9 ns: about 3.6 ns of
the 1 kohm source into some 3.6 pF, 1.6 ns of the 0.9 kohm input TG into
1.8 pF, and 0.8 ns of the 220 ohm top-plate switch, in a 48 ns phase.

A second candidate, charge lost through the top-plate switch when the
phi2 kick takes a summing node below ground (to -0.12 V at ss_cold in the
step sample, against +0.09 V in the settled one), was measured in the same
deck with zero-volt sources in series with both top-plate switches: their
differential charge in the amplification phase differed by 0.014 fC
between the two samples, some 8 uV at the output, so it is not the cause.

.. list-table::
   :header-rows: 1

   * - memory bench, mV (extracted core)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - before: input TGs 16/32 um, top-plate switches 8 um (whole CI run of commit 67f4098)
     - 0.106
     - 0.324
     - 0.239
     - 0.103
   * - attempt 1: input TGs 32/64 um, top-plate switches 16 um, phi1d and phi1e drivers scaled with their load
     - 0.099
     - 0.174
     - 0.183
     - 0.101
   * - attempt 2: input TGs 32/64 um, top-plate switches 8 um
     -
     - 0.208
     - 0.180
     -

Each line after the first is from signoff sim runs of the memory bench at
those corners. The first attempt is the design. The 1 kohm source sets a
floor of about 3.6 ns on the time constant; the rest, about 0.1 mV at tt, is
the memory that Memory of the previous sample left.

The wider TGs cost linearity near Nyquist. The sdr bench at 31 cycles gave
72.4, 72.0, 67.9 and 84.3 dB at tt, ss_cold, ss_hot and ff_hot in the whole
CI run of commit 827bf3e, against 80.5, 72.7, 71.9 and 92.8 dB with the
16 um TGs and 8 um top-plate switches (signoff sim of the sdr bench at each
corner). With the TGs back at 16 um and the top-plate switches kept at
16 um, the sdr bench gave 80.4 dB at tt (signoff sim of the sdr bench at
tt), so the loss comes with the TG width. The SDR falls with the input
frequency (make sdr_sweep), which points at the TGs' junction capacitance,
charged through the 1 kohm source, or at their larger share of the charge
when phi1d opens; neither was measured apart. The design keeps the 32 um
TGs, because the memory row needs the faster sampling and the sdr row is
met at every corner.

Noise margin against settling
-----------------------------

The project holds the noise at 110 uVrms at tt (27 and 85 C), the settling
at 36 ns at every corner and the power at 1.3 mW at tt, each below its limit
in the specification. With Cs at 1.2 pF the noise bench at tt gave 107.4 and
117.8 uVrms at 27 and 85 C. At 85 C the sampling phase gave 75.1 uV and the
amplification phase 181.6 uV at the output, 90.8 uV at the input (signoff
sim of the noise bench at tt, 85 C, extracted core). The sampled share is
the kT/C of Cs, Cf and the selected units, raised by about 7% through the
parasitic capacitance of the summing nodes. The amplification share is the
OTA's noise over the closed-loop bandwidth, about kT/(beta CLtot) times the
noise factor, so it does not fall with the OTA's current. The currents of
the sinks and sources were lowered before (Noise above the limit), and the
fold nodes have no headroom left for a lower gm/ID there, so the capacitors
were scaled instead.

Cs, Cf main and the trim unit were scaled together by 1.5, so the gain at
each code keeps its value. The sampled share falls as the square root of
the capacitance, a little faster because the summing-node parasitics count
for less, and the amplification share falls by the rise of CLtot and beta.
Slewing and the time constant grow with CLtot. Power does not change.

.. list-table::
   :header-rows: 1

   * - capacitors
     - noise at 27 C, uVrms
     - noise at 85 C, uVrms
     - settling at ss_hot, ns
     - power at tt, mW
   * - Cs 1.2 pF, Cf main 1.158 pF, Cu 2.40 fF
     - 107.4
     - 117.8
     - 31.2
     - 1.156
   * - Cs 1.8 pF, Cf main 1.729 pF, Cu 4.21 fF
     - 96.5
     - 105.8
     - 33.2
     - 1.156
   * - the same, with the core's input columns moved and the sampler's switches widened
     - 94.1
     - 103.2
     - 33.3
     - 1.162

The third line is from the whole CI run of commit 827bf3e (Memory of the
previous sample, Memory from the sampling phase at the slow corners).
The first line is from the whole CI run of commit 5535790 (noise and power)
and a signoff sim run of the settle bench at ss_hot. The second line is from
signoff sim runs of the noise bench at tt at both temperatures, of the settle
bench at each corner (28.0, 28.2, 33.2 and 26.9 ns at tt, ss_cold, ss_hot and
ff_hot) and of the power bench at tt, each with the extracted core. At 85 C
the sampling phase then gave 59.7 uV and the amplification phase 174.6 uV at
the output.

The other rows were rerun with the larger capacitors in signoff sim runs
with the extracted core. The loop bench gave 83.7, 84.1 and 82.5 deg at tt,
ss_hot and ff_hot. The sine bench gave 0.0037, 0.0043 and 0.015% FS at tt,
ss_cold and ss_hot. The offset bench gave a sigma of 3.46 mV over 30 samples
at tt. The trim bench chose code 16 for every sample at tt, ss_cold and
ss_hot, with gain errors of 0.016%, 0.022% and 0.032% at most. The model
bench at tt gave an agreement of 0.0042% FS and an SNDR of 62.5 dB, the hold
bench at ff_hot a droop of 0.0035 mV, and the startup bench at ss_cold
3.40 us. The boostloop bench at ss_hot gave 71.0 deg, the cmloop bench at tt
89.9 deg, and the core_loop bench of the OTA core alone at tt 84.2 deg.

The larger capacitors cost the stretch row at 20 MS/s. The settle20 bench at
tt ended the amplification phase 1.63 mV from the final value, against
0.89 mV with the smaller capacitors.

Trim span short at code 31
--------------------------

With Cu at Cs/500 the 31 units spanned 3.1% of the gain, and code 16 sat
0.14% above the middle of the range. 1 + Cs/Cf at the drawn sizes, with the
0.09% gain loss of the loop at tt, gives 2.0342 at code 0 and 1.9717 at code
31, so code 31 reached only 1.43% below 2. Because the gain goes as 1/Cf, the
codes above 16 move the gain less than those below it.

Cf main and Cu were set together with Cs (Noise margin against settling).
Cu is now Cs/427.5 and Cf main is Cs - 16.8 Cu, so code 16 still gives 2.000
at tt and code 31 is 1.7% below 2. The trim span bench reads the held gain at
codes 0, 1, 16 and 31 from two levels each in one transient.

.. list-table::
   :header-rows: 1

   * - corner
     - code 0 above 2, %
     - code 31 below 2, %
     - step from code 0 to 1, %
     - gain at code 16
   * - tt
     - 1.953
     - 1.692
     - 0.127
     - 2.0001
   * - ss_cold
     - 1.949
     - 1.676
     - 0.126
     - 2.0003
   * - ss_hot
     - 1.909
     - 1.710
     - 0.126
     - 1.9995
   * - ff_hot
     - 1.934
     - 1.731
     - 0.127
     - 1.9995

Each line is from a signoff sim run of the trim span bench at that corner,
nominal devices, extracted core. The run takes about 130 CPU seconds a corner
for 9.2 us of simulated time, of which the reads at code 1 take 2 us.

Leakage of the fast section's cmfb gate switches
------------------------------------------------

The switches that join the fast cm sink section's gate line to the CMFB gate
were first 2 um by 0.5 um, long to leak little. In this kit the threshold
falls with length, so they leaked more: 12.7 nA from the floating CMFB gate at
ff_hot through the off pass switch in the 10 MS/s mode, and as much through
the off pull-down in fast mode. The core_loop deck's operating point then
stopped 624 mV from its ties at ff_hot, because its 1 Gohm gate tie needed
some 12 V of correction, and the small-signal decks of the fast mode railed
their outputs at ff_hot in the same way. A two-transistor run at ff_hot and
85 C gave 14.6 nA for 2 um by 0.5 um, 7.1 nA for 1 um by 1 um and 0.8 nA for
1 um by 0.13 um at 0.35 V, so the three switches are now 1 um (2 um for the
PMOS) at minimum length. The small-signal decks tie the gate through
100 Mohm, because 0.8 nA against 1 Gohm still railed the op of loop20 at
ff_hot; on the 2.8 pF of sink gate that tie acts below 600 Hz.

Gain error at 20 MS/s from 1 kohm
---------------------------------

The code trimmed at 10 MS/s, checked at 20 MS/s in fast mode, gave a gain
error of 0.148% at tt from the 1 kohm source (signoff sim of the trim bench at
tt, schematic). The held gain is low because the Cf bottom plate, which starts
each sampling phase from the previous output, is not charged to the input
within the 22.5 ns phase (the sample20_1k row, listed). From the 450 ohm
source that the sample20 row holds at every corner, the same check gave
0.048%, so the 20 MS/s check of the trim bench runs from 450 ohm and the
datasheet gives that resistance for 20 MS/s.

Stops at the phi2g edge in the small-signal decks
-------------------------------------------------

The clocked runs of loop20, cmloop20, boostloop20 and noise20 stopped with
too small a time step, always about 0.2 ns into a rising edge of phi2g, with
ngspice naming vinp. The corner that stopped moved with every change to the
deck: a source capacitance of 0.2, 0.5, 1 or 2 pF, 0.1 fF from every node,
1 ns clock edges, and the change of the vcm_x divider, after which the
10 MS/s boostloop deck stopped at ss_cold too. Halving the step bound and
the trapezoidal rule each ran through the two stops that were kept
(cmloop20 at 3.18 us and loop20 at 4.38 us at tt), and with the trapezoidal
rule the four fast decks ran at every corner. Every clocked run of the
small-signal decks now integrates with the trapezoidal rule. Their operating
points, ac and noise analyses do not integrate and are unchanged. The 0.1 fF
from every node stays in those decks, because the runs that passed had it.

Reading the sampled input at 20 MS/s
------------------------------------

The sampling bench first read the bottom plates when phi1d opened. By then
phi1e has opened the top plates, so the input switches' charge moves the
floating plates by about a third of the step (0.365 V against 0.225 V at tt),
even for a settled sample. The bench reads each capacitor, bottom plate less
top plate, where phi1e falls through 90% of vddd, when the top-plate switches
start to open and the charge on Cs and Cf is fixed. Across the capacitor
rather than at the bottom plate alone, because the top-plate switch carries
the charging current and its drop is sampled too (0.81% against 0.78% at tt
from 1 kohm).

Gain error at 20 MS/s with the code of 10 MS/s
----------------------------------------------

The code that the trim chose at 10 MS/s missed the 0.1% row at 20 MS/s in
fast mode at ff_hot, 0.0995% to 0.1031% over seeds 1 to 3, and came to
0.0957% at ss_hot (signoff sim of the trim bench at every corner with three
seeds, schematic, 450 ohm source). The fast mode's loop gain at 1 kHz is
3.6 to 4.4 dB below the 10 MS/s mode's (loop and loop20 benches: 58.9 and
54.6 dB at ff_hot), so its static error is 0.045% (ss_cold) to 0.074%
(ff_hot) larger, and the code's own rounding leaves up to 0.063%.

Two ways to more fast-mode loop gain were run at ff_hot. With the boost
tails left at their 10 MS/s current the loop gain rose 1.15 dB, which the
boosters' bandwidth row cannot spare. The PMOS source sections at twice
their length (232 um by 1.2 um, the same current) stopped the loop20 deck
before a figure. The fast mode now adds a 2.2 fF unit, the kit's smallest
MIM capacitor, to each Cs through a static transmission gate, which raises
the gain by 0.06%. In the whole CI run of commit 6a37fe8 the two modes' gains
at the chosen code lay within 0.016% of each other at every corner and seed,
and the gain error at 20 MS/s was 0.042% at most.

Memory after the fast sections
------------------------------

With the fast sections drawn, the memory bench gave 0.211 mV at ss_hot
against the 0.2 mV row of the project's own (whole CI run of commit
bf63b59), where the landing before them gave 0.183 mV. The same stage with
the schematic core gives 0.178 mV at ss_hot, so the drawn core adds about
0.03 mV. The input coupling of the drawn core did not change (the extracted
capacitances between the input and output nets are the same as before to
four digits), but each folding node carried 212 fF of wiring against 171 fF,
because every track ran the whole width of its row and the sections widened
the sink rows.

Two attempts were run at ss_hot on the extracted core. Input TGs 1.25 times
wider gave 0.217 mV, and the SDR at 4.84 MHz fell to 66.7 dB, so they were
not kept. The layout script now ends each signal track at its own outermost
connection, which took the folding nodes to 176 fF, the outputs from 177 to
147 fF and the boost outputs from 89 to 64 fF, and gave 0.206 mV. The row
stays listed until a third attempt is made.

Model parameters not loaded from a driven pin
---------------------------------------------

The model loaded the bias mode's parameters in an ``always @*`` block whose
one input was the net ``fast === 1'b1``. With the pin driven low from a
testbench variable, whether set at time zero or x until 1 ns, that net was 0
from its first evaluation and never changed, so the block never ran: every
parameter stayed 0.0, the slew rate of zero held the output at 0 V, and the
read at 45 ns on the settle step missed the transistors' +0.4499 V by 56.2%
of full scale. The model bench had tied the pin to a constant expression,
which gave the block its event at time zero. In a ``signoff sim`` run of the
model bench at tt, the two rows that now drive the pin from a variable read
56.24% FS each before the repair and 0.0027% FS after it. The parameters
are now continuous assignments, which hold from time zero on and follow
every change of the pin; an ``always_comb`` block gave the same reads, but
Icarus Verilog warns on each real variable that it assigns.
