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
binary array on Cf trims the gain by about 1.5% each way, and a hold mode,
written in SystemVerilog, freezes the stage for a production tester's read.

## Block diagram

```
 phi1, phi2 ----------------------------------+
 hold_req, rst_n --> [hold_ctrl] --freeze--> [phase_gen] --> phi1e, phi1d, phi2g
                          |                                     |
                          +--> held                             v
 vinp, vinn --> [sampler: input TGs, Cs, Cf, top-plate and phase-2 switches] <--> [trim_array]
                          |  summing nodes xp, xn          voutp, voutn --> 2 pF each
                          v                                     ^
                    [ota_core: ota + cmfb] ---------------------+
                          ^
 ibias 20 uA --> [bias: cascode bias, vcm_x, vocm]
```

| block | file |
|---|---|
| folded-cascode OTA | spice/ota.spice |
| gain-boost amplifier of each NMOS cascode gate | spice/boost.spice |
| switched-capacitor common-mode feedback | spice/cmfb.spice |
| OTA core (OTA, two boost amplifiers, CMFB), the cell to be drawn | spice/ota_core.spice |
| cascode bias, vcm_x, vocm | spice/bias.spice |
| sampling network | spice/sampler.spice |
| trim array | spice/trim_array.spice |
| phase generator | spice/phase_gen.spice |
| stage top | spice/sc_gain_stage.spice |
| estimated wiring | spice/wire_loads.spice |
| hold logic | rtl/hold_ctrl.sv, co-simulated through spice/hold_ctrl.spice |
| trim procedure | python/scstage/trim.py |
| measurements of the benches | python/scstage/measure.py |

## Results

Figures from the schematic of every block, with the kit's junction areas and
the estimated wire loads, at the corners of the specification (tt 1.2 V 27 C;
ss 1.08 V at -40 C and 85 C with the wcs passives; ff 1.32 V 85 C with the
bcs passives). No figure comes from a layout. Every figure below is from one
run: the whole CI run of 2026-12-25 on a clean clone of commit "Centre the
trim at code 16" (`.ci/run`, which runs `signoff run
signoff/sc_gain_stage.toml`), which ended SIGNOFF OPEN.

| row | limit | tt | ss_cold | ss_hot | ff_hot | status |
|---|---|---|---|---|---|---|
| settling of a 0.8 V step to 0.05%, ns | at most 45 | 27.3 | 42.8 | 40.4 | 26.9 | met on the schematic |
| loop phase margin, deg | at least 60 | 85.5 | 85.3 | 86.0 | 84.9 | met on the schematic |
| gain error after trim, %, worst of 3 samples (code) | at most 0.1 | 0.021 (16) | 0.045 (16) | 0.034 (14) | 0.029 (16) | met on the schematic |
| output offset sigma before trim, mV, 30 samples | at most 6 | 2.49 | | | | met on the schematic |
| input-referred noise, uVrms, 27 C / 85 C (.noise estimate) | at most 120 | 118.8 / 129.3 | | | | missed at 85 C, open |
| droop in hold over 10 us, mV | at most 0.4 | | | | 0.010 | met on the schematic |
| power at 10 MS/s, mW | at most 2 | 1.24 | | | | met on the schematic |
| sine error at code 16, % FS | at most 0.5 | 0.126 | 0.335 | 0.137 | 0.021 | met on the schematic |
| CMFB loop phase margin, deg | at least 45 | 91.7 | 91.1 | 90.8 | 92.0 | met on the schematic |
| start-up, us | at most 10 | 3.50 | 3.70 | 3.40 | 3.30 | met on the schematic |
| hold logic bench failures / unknowns after reset | 0 | 0 / 0 | | | | met |
| settling at 20 MS/s, ns (stretch) | at most 22.5 | no figure, 2.1 mV out at the end of the phase | | | | open |
| model agreement, SNDR on the model, hold logic flow | | | | | | not built |

The OTA's open-loop DC gain with the boosted cascodes, from an ac run of the
OTA and bias alone with 2.5 pF loads and an ideal common-mode loop, is
64.5 dB at tt, 63.4 dB at ss_cold, 61.3 dB at ss_hot and 64.8 dB at ff_hot;
that run is not part of sign-off.

Open rows and parts not yet built are listed with their reasons in
signoff/pending. The planted fault aimed at the settle bench gives no
settling figure rather than a missed one, and stays listed there; the same
fault fails the sine bench at tt.

## Use

    make sim     # the sine bench at tt; prints error_pct, the main figure
    make test    # pytest, then signoff run signoff/sc_gain_stage.toml, whole

`.ci/run` installs what the project imports, builds the hold logic and runs
`make test`. The project needs ngspice 45 with XSPICE, Icarus Verilog 13
(d_cosim loads its image), the IHP SG13G2 kit under PDK_ROOT, Python 3 with
numpy, pytest and matplotlib, and the `signoff` command, which judges every
figure against the specification. Only a last line of SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed, with its
reason, in signoff/pending.

## Run time

The sine bench at tt, the whole stage over 3.55 us in one ngspice thread,
took 114 CPU-seconds of user time (`make sim` on an idle machine, at the
commit of the CI run), about 32 CPU-seconds per simulated microsecond. The
whole CI run named above took 13 min 48 s on 8 cores, with 88 CPU-minutes;
`make test` within it took 826 s, of which the sign-off benches took 688 s
and the planted faults 137 s.

The small-signal decks (loop, cmloop, boostloop, noise) run the clocked
network to the end of the 45th amplification phase before they read their
ties, so that the ties come from the periodic steady state, and each fails
when a tied node still moves by more than 1 mV over the last five periods. At
tt, in one ngspice thread on a shared machine, loop took 112 CPU-seconds,
cmloop 146, boostloop 117 and noise 136 at 27 C, against 40, 58 and 64
(boostloop 45) when the ties were read at 1 us.

## Documents

- doc/design_review.rst, the review of the plan and the run that covers each finding
- doc/failures.rst, the design failures met so far, with cause and fix
- doc/switches.rst, the switch study behind the switch sizes
