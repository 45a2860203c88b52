Design review
=============

The plan of the stage was read before design work by reviewers who had no
part in it, and each fault that they could show with a concrete case was
fixed in the plan. The table keeps each finding with its failing case, its
severity, the fix, and the bench or test that covers it, with the figure of
this design where one was measured. Severity is high where a binding row or
the stage's function fails, and medium where a bench would pass a faulty
design or a check could not be trusted.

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
     - trim bench, three mismatch samples a corner: code 16 at tt, ss_cold and
       ff_hot and 14 at ss_hot, gain error 0.002% to 0.045% (whole sign-off
       run). Trim tests of an out-of-range code.
   * - R2
     - With the outputs reset in phi1, a -FS to +FS input moved the OTA only
       0.4 V, so the settle bench never saw slewing, and the final value came
       from the end of the same phase.
     - high
     - No output reset. The deck fails unless the output moves 0.8 V, and the
       final value comes from the same phase held 1 us. The outputs were then
       found to relax toward zero in phi1 through the OTA's output
       resistance, which gain-boosted cascodes reduced, and the input step is
       12.5% beyond full scale.
     - settle bench: 27.3 ns at tt with a 0.999 V step, 42.8 ns at ss_cold,
       40.4 ns at ss_hot with a 0.949 V step, 26.9 ns at ff_hot (whole
       sign-off run).
   * - R3
     - Settling had no margin at ss_hot once gm/ID at 85 C, the wcs capacitor
       corner, the 0.05% band and the switch channels were counted.
     - high
     - Gm and tau sized at ss_hot with the wcs load: tail 300 uA, sinks 1.27
       times the tail.
     - settle bench at ss_hot: 40.4 ns with the gain-boosted OTA (whole
       sign-off run), against 45 ns.
   * - R4
     - At ss_cold and 1.08 V a mid-rail TG barely conducts, so 300 ohm costs
       0.8 pF on the output and 3 kohm costs about 28 deg of phase.
     - high
     - Switch study at ss_cold and tt first. Input and trim TGs at 0.3 um, and
       bootstrapped NMOS phase-2 switches of 215 ohm with 7 fF on the output.
     - switch study (Switches, On-resistance and Sizes). Loop bench with the
       switches on: 85.3 deg at ss_cold, 84.9 deg at ff_hot (whole sign-off run).
   * - R5
     - The ac and noise benches had no DC operating point, because the summing
       nodes, shorted Cs plates and CMFB gate see only capacitors, gates and
       off switches.
     - medium
     - Noiseless 1 Gohm ties to the values of a short transient of the same
       deck, including the gates of the bootstrapped switches, and a failure
       when the operating point is more than 5 mV from that transient.
     - loop, cmloop and noise benches. Largest difference 0.29 mV in phi2 and
       2.0 mV in phi1, both at ff_hot (whole sign-off run). The
       same benches with twelve tie steps failed at ff_hot with 11.4 mV.
   * - R6
     - The sine reference counted the sampling delay as error, 0.52% FS at the
       zero crossing at ss_cold.
     - high
     - One delay fitted over the record, bounded and printed, with gain and
       offset kept in the error.
     - sine bench: 0.335% FS with a 7.6 ns delay at ss_cold, 0.126% FS with
       4.5 ns at tt (whole sign-off run).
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
       0.010 mV at ff_hot, frozen after start-up, hold run) and trim tests of a record in which held
       does not fall.
   * - R8
     - Model agreement compared a noisy model with an offset against noiseless
       nominal transistors, so noise alone failed the 0.03% row for about a
       quarter of seeds.
     - medium
     - The agreement run has the model's noise off and its offset at the
       nominal transistor value.
     - model bench, not built yet. Listed as pending.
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
       caught.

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
