Design review
=============

The plan of the stage was read before design work by reviewers who had no
part in it, and each fault that they could show with a concrete case was
fixed in the plan. The table keeps each finding with its failing case, its
severity, the fix, and the bench or test that covers it, with the figure of
this design where one was measured. Severity is high where a binding row or
the stage's function fails, and medium where a bench would pass a faulty
design or a check could not be trusted. The figures in the last column are
from the whole CI run of commit 827bf3e on 2026-12-26 (Cases of the sign-off
with margin) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure
   * - R1
     - With Cs equal to Cf main and trim units adding to Cf, the array could only
       lower the gain. Code 16 gave 1.969, so the gain error and the sine rows
       failed at every corner.
     - high
     - Cf main is Cs less a number of units, so code 16 gives 2.000 at tt. With
       the gain-boosted OTA, gains read by the trim bench at tt put the
       number at 17.3 units rather than 18. The
       procedure fails instead of clamping when the code falls outside 0 to
       31.
     - trim bench, three mismatch samples a corner: code 16 for every sample
       at every corner, gain error 0.003% to 0.039%. Trim tests of an
       out-of-range code.
   * - R2
     - With the outputs reset in phi1, a -FS to +FS input moved the OTA only
       0.4 V, so the settle bench never saw slewing, and the final value came
       from the end of the same phase.
     - high
     - No output reset. The output step is a row of its own (at least
       0.8 V), and the final value comes from the same phase held 1 us. The outputs were then
       found to relax toward zero in phi1 through the OTA's output
       resistance, which gain-boosted cascodes reduced, and the input step is
       12.5% beyond full scale.
     - settle bench: 27.8 ns at tt with a 1.077 V step, 28.0 ns at ss_cold,
       33.3 ns at ss_hot with a 1.027 V step, 26.9 ns at ff_hot.
   * - R3
     - Settling had no margin at ss_hot once gm/ID at 85 C, the wcs capacitor
       corner, the 0.05% band and the switch channels were counted.
     - high
     - Gm and tau sized at ss_hot with the wcs load: tail 300 uA, sinks 1.27
       times the tail.
     - settle bench at ss_hot: 33.3 ns with the gain-boosted OTA and the
       larger capacitors, against 45 ns.
   * - R4
     - At ss_cold and 1.08 V a mid-rail TG barely conducts, so 300 ohm costs
       0.8 pF on the output and 3 kohm costs about 28 deg of phase.
     - high
     - Switch study at ss_cold and tt first. Input and trim TGs at 0.3 um, and
       bootstrapped NMOS phase-2 switches of 215 ohm with 7 fF on the output.
     - switch study (Switches, On-resistance and Sizes). Loop bench with the
       switches on: 83.3 deg at ss_cold, 82.5 deg at ff_hot.
   * - R5
     - The ac and noise benches had no DC operating point, because the summing
       nodes, shorted Cs plates and CMFB gate see only capacitors, gates and
       off switches.
     - medium
     - Noiseless 1 Gohm ties to the values of a short transient of the same
       deck, including the gates of the bootstrapped switches, and a failure
       when the operating point is more than 5 mV from that transient.
     - loop, cmloop and noise benches. The ties are now corrected until every
       tied node is within 10 uV of its clocked value, and the clocked values
       moved 0.27 mV at most over five periods (drift rows). With twelve tie
       steps, before that, the same benches had failed at ff_hot with 11.4 mV
       (first landing).
   * - R6
     - The sine reference counted the sampling delay as error, 0.52% FS at the
       zero crossing at ss_cold.
     - high
     - One delay fitted over the record, bounded and printed, with gain and
       offset kept in the error.
     - sine bench: 0.0042% FS with a 5.0 ns delay at ss_cold, 0.0025% FS
       with 4.5 ns at tt.
       Measurement tests in which a gain of 2, a flipped sign and swapped
       phases fail.
   * - R7
     - held rose with freeze, 48 ns before the held value existed, a short low
       pulse of hold_req could be missed, and an asynchronous clear of freeze
       in phi1 gave a runt sample.
     - high
     - held is set on phi1 rising while freeze is high, the procedure waits
       for held to fall and rise between levels, and rst_n clears freeze only
       on phi2 rising.
     - hold logic bench (failures = 0, reset_unknowns = 0), hold bench (droop
       0.0031 mV at ff_hot, frozen after start-up) and trim tests of a record
       in which held does not fall.
   * - R8
     - Model agreement compared a noisy model with an offset against noiseless
       nominal transistors, so noise alone failed the 0.03% row for about a
       quarter of seeds.
     - medium
     - The agreement run has the model's noise off and its offset at the
       nominal transistor value.
     - model bench: agreement 0.0002% to 0.012% FS over the corners.
   * - R9
     - The CI run time was not counted. A trim of five codes with three
       transients each came to 180 whole-stage transients.
     - medium
     - Counted run table, trim in two transients, short offset runs and a
       planted fault aimed at the settle bench. The startup runs last a fixed
       5 us rather than ending once settled.
     - CI time and CPU seconds per simulated microsecond in the README.

Cases of the second review
--------------------------

A second reading of the plan gave one case on the hold logic. The hold
logic bench, run against a copy of the logic whose internal reset follows
rst_n as the plan described it, fails in both of its sequences, so the case
holds for the plan. The logic of the stage carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure
   * - S1
     - The stage is frozen on level A with held high. The tester applies
       level B and pulls rst_n low for 20 ns, starting 10 ns after phi2
       rises. The synchroniser and held clear, but freeze stays 1 because no
       phi2 edge falls inside the pulse, so at the next phi1 edge held is set
       again and A's output is read as B's. A freeze flop that powers up at 1
       gives held with no sample taken in the same way.
     - high
     - rst_n asserts an internal reset at once, and the reset is released
       only by a phi2 rising edge, the edge that also loads freeze with 0.
       A fresh sampling phase must run before held can rise again.
     - hold logic bench, both sequences with freeze forced to 1 at power-up
       (failures = 0, hold_logic run at tt). The copy with the plain reset
       fails with "held rose before a fresh sampling phase".

Cases of the third review
-------------------------

A third reading compared the landed stage with runs made after its start-up
and found that the sign-off benches read their figures while the stage was
still starting. The cases below were then worked through on the schematic
and, where the core is drawn, on its extraction. "Whole CI run" below is the
run of `.ci/run` on a clean clone of commit "Each small-signal deck sets its
own source capacitance" on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure
   * - D1
     - Every whole-stage bench read during start-up (3.3 to 3.7 us). The
       settle deck with its step at 4.05 us instead of 1.05 us gave 33.2 ns
       at ss_cold against 42.8 in sign-off and no figure at ss_hot, and the
       sine deck gave 0.0117% FS at tt against 0.126%.
     - high
     - The fixture holds both phases high for the operating point, so the
       CMFB capacitors, summing nodes and outputs start at their references.
       Whole-stage decks read after 12 periods and stop when the held output
       moves more than 20 uV in two periods at the same input (drift_uv).
       The small-signal decks tie to values read at 4.45 and 4.5 us and stop
       when a tied node moved more than 1 mV over five periods. The offset deck reads samples 8 to 10 of
       the transient, with the same drift check.
     - drift_uv of every whole-stage bench, drift_mv of the small-signal
       benches. Largest drift in the whole CI run: settle 6.6 uV,
       sine 2.7 uV, offset 2.0 uV, trim 0.85 uV, settle20 0.5 uV, hold and
       power 0.1 uV (limit 20 uV), and 0.2 mV in the small-signal decks
       (limit 1 mV), in the whole CI run. With the start at the periodic state and the later
       design changes, the sine bench at tt gives 0.025% FS and the settle
       bench at ss_cold 26.6 ns (whole CI run).
   * - D2
     - At ss_hot the settling error decayed with about 8 ns below 3 mV,
       against about 4 ns for the main settling, and stayed 0.29 mV outside
       the 0.22 mV band at 48 ns once the step came after start-up.
     - high
     - The fold nodes sat near 0.30 V, so at the low output swing the NMOS
       cascode on that side was 0.12 V into triode, its boost loop fell to a
       gain of 3 with unity gain at 31 MHz, below the main loop's 35 MHz, and
       the booster settled at its own output pole (a closed-loop pole and
       zero at 24 and 30 MHz). The fold-node reference device went from
       10 um to 5 um, which puts the fold nodes near 0.24 V (design
       failures, Settling tail at the low output swing).
     - settle bench with the extracted core, step after start-up: 26.2, 26.6, 31.2 and
       25.2 ns at tt, ss_cold, ss_hot and ff_hot (whole CI run). With the
       first fix alone, on the first drawn core, 28.9, 29.9, 36.6 and 27.7 ns
       (settle bench at the four corners).
   * - D3
     - The two gain-boost amplifiers are feedback amplifiers with no
       stability bench.
     - medium
     - The booster is a cell of its own, placed twice in ota_core, so the
       boostloop deck can break each loop at the cascode gate and inject
       with Tian's method in the amplification-phase network.
     - boostloop bench (boost_phase_margin, at least 45 deg): 69.4, 69.0,
       71.0 and 70.7 deg at tt, ss_cold, ss_hot and ff_hot (whole CI run),
       69.3 to 72.2 deg at the crossings.
   * - D4
     - Noise at 85 C was 129.3 uVrms against 120.
     - high
     - The sinks went from 380 to 320 uA a side and the PMOS current sources
       from 220 to 160 uA, which lowers their noise against the pair's, and
       the input pair went from 0.26 um to 0.16 um, which takes gate
       capacitance off the summing nodes (design failures, Noise above the
       limit, with the variants that were dropped).
     - noise bench at tt, 27 and 85 C: 107.4 and 117.8 uVrms with the
       extracted core (whole CI run), 103.5 and 113.8 uVrms with the core's
       schematic (noise bench at tt). The aim of 114 uVrms at 85 C is met on
       the schematic only; the drawn core's wiring adds about 4 uVrms.
   * - D5
     - At ss_cold the held gain at full scale was 0.126% below the gain at
       half scale, and the trim bench read at 75% of full scale only.
     - medium
     - The bias puts the fold nodes and the PMOS current sources near 0.2 V
       (shorter rppd under both cascode bias diodes, the PMOS reference
       cascode at the density of the OTA's), and both output cascodes are
       twice as wide (design failures, Compression at full scale at 1.08 V).
       The trim procedure reads at +-0.18 V in, 90% of full scale.
     - linearity bench (not in CI, no locked row), which stops when the
       full-scale gain is more than 0.05% below the half-scale gain:
       0.0049% at ss_cold and 0.023% at ss_hot with the extracted core
       (linearity runs at those corners), 0.0035% at tt and 0.0034% at
       ff_hot with the core's schematic. Trim
       bench at 90% of full scale: gain error 0.049% at most,
       codes 16 and 17 (whole CI run).
   * - D6
     - The schematic left little margin for the drawn core's wiring: settling
       40.4 ns at ss_hot during start-up, and no steady-state figure there.
     - high
     - Settling aimed at 38 ns or less and loop phase margin at 65 deg or
       more at every corner before the core was drawn. The estimate with
       10 fF on each inner net of the core was not run, because the drawn
       core was extracted first and its own wiring (150 fF on each fold
       node, 106 fF on each output, 1.46 pF in all) was simulated instead.
     - settle and loop benches with the extracted core: settling 25.2 to
       31.2 ns and phase margin 81.9 to 83.5 deg over the four corners
       (whole CI run), against 38 ns and 65 deg.
   * - D7
     - The noise deck typed the sampler's and trim array's capacitor sizes a
       second time as noise weights.
     - low
     - The generator of the small-signal decks reads the capacitors from the
       sampler and trim array netlists.
     - test of the generated decks, which compares each committed deck with
       what the generator writes now; tests of the netlist reading.
   * - D8
     - Comments disagreed with their sizes: the PMOS cascodes did not keep the
       bias diode's vsg, the CMFB refresh capacitors were 96 fF and not
       48 fF, the sink gate on vcmfb was not 1.6 pF, and the phi1d_b drivers
       carried more than 150 fF.
     - low
     - Each comment now gives the measured figure: srcp 10 mV above the
       diode's source at tt, 96 fF, 2.5 pF of sink gate at tt (ac run of the
       two sinks alone), 0.2 to 0.45 pF of TG gate with 0.28 ns edges at
       ss_cold (transient of the stage). The phase generator's other lines
       were measured the same way (phi1d 0.1 to 0.25 pF, phi2g about 40 fF,
       phi2g_b about 45 fF with the wire), and every other comment in the
       netlists was read once against its device.
     - read against each device once, no run.
   * - D9
     - The planted sink fault aimed at settling gives no settling figure,
       because the patched stage moves the output too little, so sign-off
       does not count it as caught.
     - low
     - None in the design. With the drift check the patched stage is refused
       earlier, because it never reaches a periodic state, and the same now
       holds for the sine bench, which caught the patch before. Both entries
       stay listed as misses with the reason. Three other slips were tried
       on the schematic and dropped, because none moved a row past its
       limit: one NMOS cascode at 5 um instead of 0.5 um (loop 69.6 deg at
       tt), the boost tail at 8 um instead of 80 um (settling 41.2 ns at
       ss_hot) and the bootstrapped switch at 0.6 um instead of 6 um (loop
       75.7 deg at tt). A fourth, one Cf at a tenth of its length, was also
       refused at the sine bench's drift check (28 uV at tt).
     - faults check of the whole CI run: both entries listed, neither
       caught. Both are caught since P1 below.

Cases of the sign-off with margin
---------------------------------

Once the specification was built, a reading of the stage against runs made
outside the project found that it could not sign off whole, that its
thinnest rows had little margin, and that some of its ranges had never been
run. Each case below was worked through on the extracted core. "Whole CI
run" below is the run of `.ci/run` on a clean clone of commit 827bf3e ("Faults: the sdr row's planted case out of CI") on
2026-12-26, with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure
   * - P1
     - The sink and tail faults each stopped their decks at a drift check
       that quit the deck, and a stopped bench gives sign-off no value, so
       the stage could not reach SIGNOFF PASS and three faults stood as
       misses. settle20 printed no figure when the 20 MS/s phase ended
       unsettled.
     - high
     - Every whole-stage and small-signal deck prints its drift and carries
       on, with rows of the project's own at 20 uV and 1 mV at every corner
       where the bench runs. The settle post gives the phase's length as a
       lower bound, said so, where the output never enters the band, and
       the output step is a row of its own (at least 0.8 V). settle20 reads
       its settling time in its held phase.
     - drift rows: largest 6.0 uV in the whole-stage decks and
       0.27 mV in the small-signal decks (whole CI run). Faults check
       of the whole CI run: sink_width, sink_width_sine and tail_width
       caught. settle20: 27.85 ns at tt, 33.54 ns at ss_hot
       (stretch row, listed).
   * - P2
     - Noise at 85 C was 117.8 uVrms against 120, 1.8% margin.
     - medium
     - Cs, Cf main and the trim unit 1.5 times larger, so every gain keeps
       its value (design failures, Noise margin against settling), with
       rows of the project's own for noise at most 110 uVrms, settling at
       most 36 ns and power at most 1.3 mW.
     - noise bench at tt: 94.1 and 103.2 uVrms at 27 and 85 C; settle
       bench 26.9 to 33.3 ns over the corners; power 1.162 mW
       (whole CI run).
   * - P3
     - Code 31 reached only 1.43% below a gain of 2 at tt.
     - medium
     - The trim unit a further 1.17 times larger and Cf main at Cs less
       16.8 units, so code 16 still gives 2.000 at tt (design failures,
       Trim span short at code 31). A command bench, trim_span, reads the
       held gain at codes 0, 1, 16 and 31.
     - trim_span bench: up 1.91 to 1.95%, down 1.68 to
       1.74%, largest step 0.127% (whole CI run). Planted case
       trim_unit_span caught.
   * - P4
     - With the input common mode 50 mV below half the supply, the
       operating point failed at ss_cold, and no document gave the range.
     - medium
     - The fixture takes its operating point at half the supply and moves
       the input common mode in the first 0.2 us. The datasheet gives half
       the supply plus and minus 50 mV. Newton's method alone still does
       not find the operating point; ngspice's gmin stepping does, at every
       corner (design failures, Input common mode below half the supply).
     - sine bench at icm = -0.05 and +0.05 V: 0.018% FS at worst,
       drift at most 3.5 uV (whole CI run).
   * - P5
     - Nothing measured the stage against input frequency.
     - medium
     - sdr bench: a coherent -1 dBFS sine of a set number of cycles in 64
       samples, read at the SAR instant from sample 16, SDR from a fitted
       sine; make sdr_sweep runs it at eight frequencies.
     - sdr bench at 31 cycles (4.84 MHz): 67.9 to 84.3 dB
       (whole CI run); the wider TGs of P6 cost 8 dB of it at tt (design
       failures, Memory from the sampling phase at the slow corners). Plot
       of the datasheet from make sdr_sweep on the same circuit
       (sweeps/sdr_frequency.csv names its run). The sdr row has no
       planted case in CI, because four 8 us transients of a faulty stage
       took 20 minutes of the faults check; a dropped digit in the pmos
       width of one input TG, run by hand in a patched copy, gave 54.9 dB
       at ss_cold and 78.5 dB at tt (signoff sim of the sdr bench).
   * - P6
     - Each sample kept 390 to 540 ppm of the previous one, 0.418 mV at tt
       after a full-scale step.
     - high
     - The drawn core's input columns moved away from the output columns
       (design failures, Memory of the previous sample), and the input TGs
       and top-plate switches twice as wide for the larger capacitors
       (Memory from the sampling phase at the slow corners). The outputs
       stay unreset.
     - memory bench: 0.099 to 0.183 mV (whole CI run). Planted
       case memory_columns caught.
   * - P7
     - The model's droop was a default copied from the hold bench; the
       cmloop deck's operating point needed ngspice's transient fallback at
       ss_cold; R2 and R3 quoted the first landing's figures.
     - low
     - The model and the datasheet say where the droop comes from and
       from which run. The cmloop deck ends its tie passes once every tied
       node is within 10 uV. The first table's figures are from the whole
       CI run named above.
     - cmloop bench: 88.70 to 90.19 deg (whole CI run). The operating
       points under its AC analyses converged by gmin stepping at every
       corner, but at ss_cold two earlier ones, the start of the clocked run
       and the first tie pass of the sampling phase, still needed the
       transient fallback once the sampler's switches were widened (design
       failures, A transient operating point in the cmloop deck).

Cases of the modes review
-------------------------

The plan of the fast mode was read by a reviewer who had no part in it, and
each case below was then built into the stage and its benches. "Whole CI
run" below is the run of `.ci/run` on a clean clone of commit 6a37fe8 on
2026-12-26, with an empty HOME. Finding M4 belongs to the second gain
setting, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by, figure
   * - M1
     - At 20 MS/s the 1 kohm source cannot charge the sampling
       capacitors within the 22.5 ns phase. The settle20 bench takes its
       final value from the held phase and cannot see it.
     - high
     - The sample20 bench reads Cs and Cf, each across its plates, where
       phi1e falls (reading where phi1d opens gives about a third of the
       step even for a settled sample, design failures, Reading the
       sampled input at 20 MS/s). The datasheet gives 450 ohm a leg for
       20 MS/s, and the trim's 20 MS/s check runs from it.
     - sample20 at 450 ohm: 0.0043 to 0.049% of the step (at most 0.05). From
       1 kohm 0.52 to 1.56%, listed with its analysis: 1 kohm and the
       3.6 pF that the noise row needs give 3.6 ns even with ideal switches.
   * - M2
     - The fast sections double their noise current while the unsectioned
       pair's gm rises less, so the fast mode's noise was estimated at
       124 uVrms at 85 C against 120.
     - medium
     - Sections at l=2 in the sinks, as the sinks they sit beside, and a
       noise20 row at 120 uVrms.
     - noise20 bench at tt: 102.3 and 111.5 uVrms at 27 and 85 C
       (.noise estimate).
   * - M3
     - The boosters at their 10 MS/s current fall near the crossover of
       the faster main loop, which gave an 8 ns settling tail before
       (design failures, Settling tail of the boosted cascodes).
     - high
     - Each boost tail has a fast section at the same ratio. The boostloop
       decks of both modes also run the main loop's Tian probe and print
       the slower booster's crossover over the main loop's, with a row at
       1.5 or more in each mode.
     - boost_bandwidth 1.88 to 2.22 and boost_bandwidth_20 1.53 to 1.92 over the
       corners (schematic); settle20 17.6 to 22.2 ns. Planted case
       boost_section_off (the boost tails' sections left off) caught:
       boost_bandwidth_20 1.25 to 1.53, three corners below 1.5 (faults check of the whole CI run).
   * - M5
     - Changing fast while running shares the charge of the off sections'
       gate lines with the bias lines and the CMFB gate, which has no DC
       path, and no bench covered a pin change.
     - medium
     - The pin changes only between samples. The mode_change bench flips it
       0 to 1 and back at 10 MS/s, where the CMFB refreshes least often,
       and reads each sample against its mode's settled reads in the same
       run.
     - mode_change: 1.5 to 1.7 us after 0 to 1 and 0.3 to 0.4 us after 1 to 0
       (at most 10). The output common mode, which follows the CMFB gate,
       recovers last.
   * - pin
     - Found after landing: a testbench variable on the model's pin fast
       left its parameters, and output, at 0.
     - high
     - Parameters by continuous assignment.
     - model_pin_held, model_pin_late: 0.0009 to 0.020% FS (at most 0.03),
       whole CI run of 0fa7564.

Crossings of the ranges
-----------------------

The ranges of the specification allow corners beyond the four of sign-off.
Each block's shortest bench was run once at four of them, outside CI, with
``make crossings`` (sweeps/crossings.toml), on the extracted core after the
headroom and noise rework: ss transistors at 1.08 V with the bcs passives at
-40 C and 85 C, ff transistors at 1.08 V and 85 C with the bcs passives, and
ff transistors at 1.32 V and 85 C with the wcs passives. The small-signal
figures other than the loop bench's at ss_hot_bcs were made before the
0.2 pF of source capacitance went into the small-signal network. The loop
bench at ss_hot_bcs first stopped with too small a time step at the first
phase-2 edge; the figure below is from the rerun with that capacitance
(design failures, Figures read during start-up).

.. list-table::
   :header-rows: 1

   * - bench, figure
     - limit
     - ss_cold_bcs
     - ss_hot_bcs
     - ff_hot_low
     - ff_hot_wcs
   * - settle, settle_ns
     - at most 45
     - 22.6
     - 25.3
     - 25.3
     - 30.0
   * - loop, pm_deg
     - at least 60
     - 81.2
     - 81.6
     - 81.7
     - 83.5
   * - cmloop, pm_deg
     - at least 45
     - 90.3
     - 87.7
     - 88.4
     - 89.7
   * - boostloop, pm_deg
     - at least 45
     - 69.3
     - 72.0
     - 72.2
     - 69.7
   * - core_loop, pm_deg
     - at least 60
     - 82.3
     - 82.4
     - 82.3
     - 83.9
   * - startup, settle_us
     - at most 10
     - 3.70
     - 3.40
     - 3.30
     - 2.80

Nothing misses at the crossings, so no case was added as a row.
