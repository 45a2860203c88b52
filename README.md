# sc_gain_stage

A fully differential switched-capacitor sample-and-gain stage with a gain of 2
at 10 MS/s, for the input of a 12-bit SAR ADC, on IHP SG13G2 (sg13_lv devices,
cap_cmim capacitors). A PMOS-input folded-cascode OTA with gain-boosted NMOS
cascodes, load-compensated by the 2 pF SAR DAC, amplifies in a flip-around configuration: in the sampling phase
the input is stored on Cs and Cf by bottom-plate transmission gates, and in
the amplification phase Cf is flipped across the OTA while the Cs bottom
plates are shorted. The OTA settles each 0.8 V step first by slewing and then
linearly, and it is sized for that split. A switched-capacitor loop sets the
output common mode, a cascode bias copies the 20 uA bench current, a 5-bit
binary array on Cf trims the gain by about 1.9% up and 1.7% down, and a
hold mode, written in SystemVerilog, freezes the stage for a production
tester's read. A static pin, fast, turns on parallel sections at 0.8 of the
OTA's tail, sinks, sources and boost tails for 20 MS/s.

## Block diagram

```
 phi1, phi2 ----------------------------------+
 hold_req, rst_n --> [hold_ctrl] --freeze--> [phase_gen] --> phi1e, phi1d, phi2g
                          |                                     |
                          +--> held                             v
 vinp, vinn --> [sampler: input TGs, Cs, Cf, top-plate and phase-2 switches] <--> [trim_array]
                          |  summing nodes xp, xn          voutp, voutn --> 2 pF each
                          v                                     ^
                    [ota_core: ota, 2 boost, cmfb] -------------+
                          ^
 ibias 20 uA --> [bias: cascode bias, vcm_x, vocm]
```

| block | file |
|---|---|
| folded-cascode OTA, with its fast sections and their gate-line switches | spice/ota.spice |
| gain-boost amplifier of each NMOS cascode gate | spice/boost.spice |
| switched-capacitor common-mode feedback | spice/cmfb.spice |
| OTA core (OTA, two boost amplifiers, CMFB), the drawn cell | spice/ota_core.spice |
| cascode bias, vcm_x, vocm | spice/bias.spice |
| sampling network, with the fast mode's gain unit | spice/sampler.spice |
| trim array | spice/trim_array.spice |
| phase generator | spice/phase_gen.spice |
| stage top | spice/sc_gain_stage.spice |
| estimated wiring | spice/wire_loads.spice |
| hold logic | rtl/hold_ctrl.sv, co-simulated through spice/hold_ctrl.spice |
| drawn OTA core, klayout.db script | layout/ota_core.py |
| parallel fingers of the extraction merged | layout/merge_fingers.py |
| real-number model of the stage | rtl/sc_gain_stage_model.sv |
| hold logic in the stock OpenROAD flow | flow/hold_ctrl/, run by benches/hold_flow.sh |
| trim procedure | python/scstage/trim.py |
| measurements of the benches | python/scstage/measure.py |
| span and largest step of the trim | python/scstage/span.py, run by benches/trim_span.py |
| model parameters from transistor records | python/scstage/model_fit.py |
| SDR against input frequency, outside CI | sweeps/sdr_sweep.py, run by make sdr_sweep |
| datasheet plots and tables | doc/make_plots.py |

## Results

Figures of the whole stage at the corners of the specification (tt 1.2 V
27 C; ss 1.08 V at -40 C and 85 C with the wcs passives; ff 1.32 V 85 C with
the bcs passives), read in the stage's periodic steady state. The OTA core
(OTA, boost amplifiers and CMFB) is the drawn cell, extracted by Magic with
capacitance only, its parallel fingers merged; the bias, sampler, trim array
and phase generator are schematics with the kit's junction areas and the
estimated wire loads. The cmloop and boostloop decks wire the OTA, boost and
CMFB schematics themselves, because their probes sit inside the core, so
their figures are from the schematic. Every figure below is from one run:
the whole CI run of 2026-12-27 on a clean clone of commit 0fa7564 ("Model
bench: each model run writes its own record, named by +record, ...") with an
empty HOME (`.ci/run`, which runs `signoff run` on
signoff/ota_core.toml and then on signoff/sc_gain_stage.toml). It ended
SIGNOFF PASS for the core and SIGNOFF OPEN for the stage: every row of the
specification is met, and the two rows that miss, memory at ss_hot and
sampling at 20 MS/s from 1 kohm, are listed with their reasons in
signoff/pending. The datasheet,
doc/datasheet.rst, gives the same run's figures with their least, typical
and greatest values and its plots.

| row | limit | tt | ss_cold | ss_hot | ff_hot | source |
|---|---|---|---|---|---|---|
| settling of a 0.8 V step to 0.05%, ns | at most 45 (own: 36) | 27.9 | 28.2 | 33.7 | 27.1 | extracted core |
| loop phase margin, deg | at least 60 | 83.5 | 83.1 | 83.9 | 82.3 | extracted core |
| OTA core loop phase margin, deg (ota_core) | at least 60 | 84.0 | 84.1 | 84.7 | 82.6 | extracted core |
| gain-boost loop phase margin, deg | at least 45 | 67.5 | 67.1 | 69.1 | 68.9 | schematic |
| gain error after trim, %, worst of 3 samples | at most 0.1 | 0.0090 | 0.015 | 0.028 | 0.034 | extracted core |
| output offset sigma before trim, mV, 30 samples | at most 6 | 2.79 |  |  |  | extracted core |
| input-referred noise, uVrms, 27 C / 85 C (.noise estimate) | at most 120 (own: 110) | 95.9 / 105.1 |  |  |  | extracted core |
| droop in hold over 10 us, mV | at most 0.4 |  |  |  | 0.0017 | extracted core |
| power at 10 MS/s, mW | at most 2 (own: 1.3) | 1.181 |  |  |  | extracted core |
| sine error at code 16, % FS | at most 0.5 | 0.0026 | 0.0031 | 0.015 | 0.016 | extracted core |
| CMFB loop phase margin, deg | at least 45 | 89.9 | 90.1 | 89.2 | 88.5 | schematic |
| start-up, us | at most 10 | 3.1 | 3.3 | 3.0 | 3.0 | extracted core |
| model against transistors at 45 ns, % FS | at most 0.03 | 0.0027 | 0.0095 | 0.021 | 0.0009 | model, extracted core |
| SNDR of a -1 dBFS sine on the model, dB (stretch) | at least 58 | 62.5 | 63.8 | 62.0 | 61.3 | model |
| hold logic bench failures / unknowns after reset, around the model | 0 | 0 / 0 |  |  |  | Icarus |
| hold logic after the stock flow: violations, setup and hold slack at slow and fast, ns | 0, at least 0 | 0, 39.0, 0.207 |  |  |  | OpenROAD |
| settling at 20 MS/s in fast mode, ns (stretch) | at most 22.5 | 18.4 | 19.2 | 22.2 | 17.6 | extracted core |
| own: trim span above / below a gain of 2, % | at least 1.5 each | 1.95 / 1.69 | 1.95 / 1.68 | 1.91 / 1.71 | 1.93 / 1.74 | extracted core |
| own: largest trim step, % of gain | at most 0.2 | 0.126 | 0.126 | 0.125 | 0.127 | extracted core |
| own: sine error at half the supply -50 / +50 mV input common mode, % FS | at most 0.5 | worst 0.0074 | worst 0.014 | worst 0.017 | worst 0.018 | extracted core |
| own: SDR at 4.84 MHz, 64 coherent samples, dB | at least 66 | 72.4 | 72.1 | 67.9 | 84.3 | extracted core |
| own: memory after a full-scale step, mV | at most 0.2 | 0.101 | 0.181 | 0.206 (listed) | 0.102 | extracted core |
| own: slower booster's crossover over the main loop's, 10 MS/s | at least 1.5 | 2.10 | 2.22 | 2.21 | 1.88 | schematic |
| own: model against transistors at 45 ns, pin fast low from a variable set at time zero / x until 1 ns, % FS | at most 0.03 | 0.0027 / 0.0027 | 0.0093 / 0.0093 | 0.020 / 0.020 | 0.0009 / 0.0009 | model, extracted core |
| own, fast: loop phase margin at 20 MS/s, deg | at least 60 | 81.9 | 81.4 | 82.0 | 80.4 | extracted core |
| own, fast: CMFB and gain-boost phase margins at 20 MS/s, deg | at least 45 each | 97.0 / 72.6 | 94.6 / 72.0 | 96.7 / 75.9 | 98.6 / 75.6 | schematic |
| own, fast: slower booster's crossover over the main loop's | at least 1.5 | 1.76 | 1.92 | 1.87 | 1.53 | schematic |
| own, fast: sine error at 20 MS/s, % FS | at most 0.5 | 0.063 | 0.082 | 0.11 | 0.069 | extracted core |
| own, fast: noise, uVrms, 27 C / 85 C (.noise estimate) | at most 120 | 102.3 / 111.5 |  |  |  | extracted core |
| own, fast: power at 20 MS/s, mW | at most 2 | 1.971 |  |  |  | extracted core |
| own, fast: gain error at 20 MS/s with the 10 MS/s code, %, 3 samples | at most 0.1 | 0.017 | 0.026 | 0.034 | 0.042 | extracted core |
| own, fast: sampled plates against the source at 20 MS/s, 450 ohm / 1 kohm, % of step | at most 0.05 | 0.0085 / 0.82 | 0.049 / 1.56 | 0.037 / 1.49 | 0.0043 / 0.52 | extracted core |
| own, fast: recovery after fast rises / falls, us | at most 10 | 1.5 / 0.4 | 1.7 / 0.3 | 1.7 / 0.4 | 1.5 / 0.4 | extracted core |
| own, fast: model against transistors at 20 MS/s, % FS | at most 0.03 | 0.0052 | 0.023 | 0.025 | 0.0030 | model, extracted core |
| own: largest drift of a whole-stage bench over two periods, uV | at most 20 | 1.6 | 7.6 | 15.1 | 0.8 | extracted core |

Rows marked own are rows of the project's own (signoff/sc_gain_stage.toml),
and own, fast marks those of the fast mode at 20 MS/s; the datasheet lists all
of them, with the drift of every clocked bench. The 20 MS/s mode needs a
source of 450 ohm a leg or less: from the 1 kohm of the 10 MS/s mode the
sampling network is not charged within the 22.5 ns phase, a miss listed with
its analysis in signoff/pending. The memory row misses at ss_hot since the
fast sections were drawn, and is listed with its attempts.

The drawn core is 136.5 um by 235.3 um (32,116 um2), with DRC clean in the
kit's KLayout deck and LVS matched by Magic and netgen, and its planted
layout fault (a mirrored half of each common-centroid pattern left
unswapped) fails LVS. layout/rule_check.py, run by `make layout`, measures
the kit's latch-up rule LU.b (farthest N+ corner 8.0 um from a substrate
tie, limit 20 um) and the wide-metal spacing rules on the same GDS (no
violation).

Outside CI, the linearity bench (`signoff sim signoff/sc_gain_stage.toml
linearity`, run at ss_cold and ss_hot on the extracted core of an earlier
commit, before the capacitors and sampler switches were resized) put the
held gain at full scale 0.0049% below the gain at half scale at ss_cold and
0.023% below at ss_hot; it was not rerun on this circuit. `make crossings`
runs each block's shortest bench at four crossings of the ranges (figures of
an earlier circuit in doc/design_review.rst, Crossings of the ranges), and
`make sdr_sweep` runs the sdr bench at eight input frequencies at tt and
ss_cold (the datasheet's plot, with its run).

Open rows and parts not yet built are listed with their reasons in
signoff/pending. Seven of the eight planted faults are caught in the run named
above: the sink fault (settling 48 ns, a lower bound, at tt), the same fault in
the sine bench (25.5% FS at tt), the tail fault (settling 45.8 ns to at least
48 ns over the corners), the slipped decimal point in the trim unit
(function_typical, 17.1% FS at tt), the trim unit at an earlier size
(trim_span_down, 1.20% to 1.25% below a gain of 2 at code 31), the freeze
loaded on the wrong phase (206 failures of the hold logic bench) and the boost
tails' fast sections left off (the slower booster's crossover 1.25 to 1.53
times the main loop's at 20 MS/s, below 1.5 at three corners). The input
columns of the drawn core back beside their outputs raise the memory to 0.31
to 0.38 mV, but sign-off cannot count that catch while the memory row misses
at ss_hot without the fault, so the case is listed. The sdr row's planted
case, a dropped digit in one input TG, is not in CI (its four transients of a
faulty stage took 20 minutes); run by hand in a patched copy it gave 54.9 dB
at ss_cold on an earlier circuit (doc/design_review.rst, P5).

The real-number model (rtl/sc_gain_stage_model.sv) takes its slew rate, time
constant, dead time, gain error, offset, memory and noise from transistor runs
that the model bench makes at each corner, and a second set for the fast mode,
which its pin fast selects from time zero on, tied or driven, from the model20
bench at 20 MS/s. The hold
logic's self-checking bench and reset bench run around it.

## Use

    make layout     # the drawn core, build/gds/ota_core.gds, and its rule check
    make extract    # Magic's extraction of the core with its fingers merged
    make sim        # the sine bench at tt; prints error_pct, the main figure
    make crossings  # each block's shortest bench at four crossings, outside CI
    make sdr_sweep  # the sdr bench at eight input frequencies at tt and ss_cold, outside CI
    make flow       # the hold logic through the stock OpenROAD flow, build/flow
    make test       # pytest, then signoff run on both configurations, whole

`.ci/run` installs what the project imports, builds the hold logic and the
drawn core and runs `make test`. The project needs ngspice 45 with XSPICE,
Icarus Verilog 13 (d_cosim loads its image), KLayout with its Python module,
Magic and netgen, Yosys with read_slang and OpenROAD with OpenROAD-flow-scripts
under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, Python 3 with numpy,
pytest, matplotlib and klayout, and the `signoff` command, which judges every
figure against the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in signoff/pending.

## Run time

The whole CI run named above took about 50 minutes on 8 cores and 316
CPU-minutes, as .ci/run printed them. `make test` within it took 2941 s, of
which the stage's sign-off benches took 2309 s and its planted faults 610 s;
the core's configuration, with DRC, LVS, extraction and its loop bench, took
under a minute. The fast mode's benches roughly doubled the CPU time of the
10 MS/s sign-off, and the mode-change bench, 8 us of the stage at each
corner, is the last to finish. The settle deck caps its time step at 0.2 ns.
The small-signal decks run their clocked network for 4.5 us before they read
their ties, with the trapezoidal rule; the whole-stage decks start near the
periodic state and read after 12 periods.

## Documents

- doc/datasheet.rst, the datasheet, with its plots and tables made by doc/make_plots.py
- doc/design_review.rst, the review of the plan and the run that covers each finding
- doc/failures.rst, the design failures met so far, with cause and fix
- doc/switches.rst, the switch study behind the switch sizes
- doc/ota_core_layout.png, the drawn OTA core, made by layout/plot_layout.py
