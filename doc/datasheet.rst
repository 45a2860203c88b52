SC gain stage datasheet
=======================

The stage is a fully differential switched-capacitor sample-and-gain amplifier
with a gain of 2 at 10 MS/s, made to drive the 2 pF DAC of a 12-bit SAR ADC,
on IHP SG13G2 with sg13_lv devices and cap_cmim capacitors. A PMOS-input
folded-cascode OTA with gain-boosted NMOS cascodes, compensated by its load,
amplifies in a flip-around configuration. In the sampling phase the input is
stored on Cs and Cf through bottom-plate transmission gates. In the
amplification phase Cf is flipped across the OTA and the Cs bottom plates are
shorted, so the output becomes (1 + Cs/Cf) times the sampled input. Each
full-scale step settles first by slewing and then linearly. A
switched-capacitor loop holds the output common mode at half the supply, a
cascode bias copies the 20 uA bench current, a 5-bit binary array on Cf trims
the gain, and a hold mode freezes the output for a production tester. A
static pin, fast, raises the OTA's bias by 1.8 times for 20 MS/s.

Block diagram
-------------

::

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

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
   * - vinp, vinn
     - input
     - common mode vdda/2, 0.4 V peak-to-peak differential at full scale, from 1 kohm a leg
   * - voutp, voutn
     - output
     - common mode vdda/2, 0.8 V peak-to-peak differential at full scale, 2 pF a side
   * - phi1, phi2
     - input
     - non-overlapping phases, 100 ns period (50 ns with fast high), each high for half the period less 2 ns, 2 ns gaps, CMOS levels
   * - hold_req
     - input
     - hold request, asynchronous to the phases, active high
   * - rst_n
     - input
     - reset of the hold logic, asynchronous, active low
   * - held
     - output
     - the held output is settled and valid, CMOS levels
   * - trim4 to trim0
     - input
     - static gain-trim code, trim4 the most significant bit
   * - fast
     - input
     - static bias mode, low for 10 MS/s and high for 20 MS/s, CMOS levels on vddd, changed only between samples
   * - ibias
     - input
     - 20 uA into the bias block's NMOS diode
   * - vdda, vddd, vss
     - supply
     - 1.08 to 1.32 V; vddd feeds the phase generator, trim switches and hold logic

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply vdda, vddd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 C
   * - sample rate
     - 10 MS/s with fast low, 20 MS/s with fast high
   * - source resistance
     - 1 kohm a leg at 10 MS/s, at most 450 ohm a leg at 20 MS/s
   * - input common mode
     - vdda/2 - 50 mV to vdda/2 + 50 mV
   * - output load
     - 2 pF a side
   * - output read instant
     - 45 ns after the rising edge of phi2, 22.5 ns at 20 MS/s
   * - trim range
     - codes 0 to 31, 0.13% of gain a code at most, about 1.9% up and 1.7% down from code 16

The sign-off corners are tt (1.2 V, 27 C), ss at 1.08 V at -40 C and 85 C with
the worst-case passives, and ff at 1.32 V and 85 C with the best-case
passives.

Performance
-----------

Every row of the specification is listed with its least, typical and greatest
value over the sign-off corners, from the whole CI run of 2026-12-27 on a
clean clone of commit 0fa7564 ("Model bench: each model run writes its own
record, named by +record, ..."). The plots and tables of this
datasheet were made by doc/make_plots.py from the records of that run, except
the SDR plot, which make sdr_sweep made on an earlier circuit, before the fast
sections (its run is named under it).
Whole-stage figures come from transistor runs in which the OTA core is the
drawn cell, extracted by Magic with capacitance only, and the bias, sampler,
trim array and phase generator are schematics with the kit's junction areas
and estimated wire loads. The boost and CMFB loop decks wire the schematics of
the core themselves, because their probes sit inside it. Each figure is read
in the stage's periodic steady state, after 12 periods of start-up.

.. include:: performance.rst

The noise row is an estimate from .noise of the sampling and of the
amplification network, the second referred to the input through the gain,
because ngspice has no periodic noise analysis and its devices are silent in a
transient. The offset sigma is from 30 mismatch samples at tt (seeds 1 to 30),
and the gain error after trim from 3 samples at each corner (seeds 1 to 3),
each trimmed to its own code.

The stage keeps a small share of the previous sample in each new one, because
the outputs are not reset between samples. The memory bench reads it as the
error of the first sample after a step from -0.225 V to +0.225 V in, against
a later sample of the same input: 0.101 to 0.206 mV over the corners against
0.2 mV (rows of the project's own below). The row misses at ss_hot since the
fast sections were drawn and is listed as open. The model bench measures the
memory as the share of the previous sample's distance from the new one that a
read keeps beyond the model's own settling (MEMORY in the model's parameters
below), and the model applies that share to every sample. The memory acts as a linear filter on the
sample stream, so it moves the gain at high input frequencies and adds no
distortion.

Rows of the project's own
~~~~~~~~~~~~~~~~~~~~~~~~~

The project holds the stage to rows beyond the specification: margins under
the noise, settling and power limits, the trim span, the input common-mode
range, the SDR near Nyquist, the memory of the previous sample, the output
step of the settle and memory benches, and the drift of every clocked bench,
which shows that each figure was read in the periodic steady state. Same run
and sources as above.

.. include:: performance_own.rst

Linearity against input frequency
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sdr bench applies a coherent -1 dBFS sine of a set number of cycles in
64 samples, reads the output at the SAR instant from sample 16 on, and fits
a sine at the known frequency. At 31 cycles, 4.84 MHz, the highest coherent
frequency below Nyquist, it gives 67.9 to 84.3 dB over the corners, at least
66 dB (same run). The SDR falls with the input frequency, most at the slow corners.

.. figure:: sdr_frequency.png

   SDR against input frequency at tt and ss_cold, sdr bench, make sdr_sweep.

.. figure:: settling.png

   Settling of the full-scale step at each corner, settle bench.

.. figure:: loop_gain.png

   Differential loop gain of the amplification phase at each corner, loop bench.

Fast mode
---------

With fast high the stage samples at 20 MS/s. Parallel sections at 0.8 of the
tail, the sinks, the CMFB-controlled sinks, the PMOS sources and the boost
amplifiers' tails then conduct, so every branch carries 1.8 times its
current at the same current density and headroom, and the loop's crossover
rises by about 1.5 times. Each section's gate line is switched inside the OTA,
to its bias line when fast is high and to its rail when low, by
minimum-length switches, which leak least in this kit. The sections' drains
load the folding nodes in both modes. A 2.2 fF unit joins each Cs in fast mode
and raises the gain by 0.06%, which makes up for the fast mode's lower loop
gain, so the code that the trim chose at 10 MS/s also holds at 20 MS/s.

The sampling phase at 20 MS/s is too short for the 1 kohm source of the
10 MS/s mode. Per side the source and the input switches charge 4.0 to 4.6 pF
with a time constant of 4.4 to 5.4 ns over the corners, and the Cf plate
starts each sampling phase from the previous output, so a full-scale step
between samples leaves 0.52% to 1.56% of the step on the plates from 1 kohm over the corners. From
450 ohm a leg or less the sampled plates are within 0.05% of the step at
every corner (0.049% at worst), so the source for 20 MS/s must be 450 ohm a
leg or less.

The pin is static and is changed only between samples. After it rises the
stage is back within 0.05% of its settled output and 10 mV of its common
mode in 1.7 us at most, because the CMFB gate, which holds its charge on
capacitors alone, shares it with the cm section's gate line and recovers
through the refresh capacitors. After it falls the stage recovers in
0.4 us at most (mode_change bench at 10 MS/s, where the CMFB refreshes
least often).

The table gives the fast mode's rows, those of the project's own and the
specification's settling row at 20 MS/s, from the same run as above. The
power is 1.181 mW at 10 MS/s and 1.971 mW at 20 MS/s in fast mode at tt.

.. include:: performance_fast.rst

The model takes the fast mode's parameters from the model bench at 20 MS/s
from the 450 ohm source, and the pin fast of the model selects them from
time zero on and at each change, whether the pin is tied or driven. At
20 MS/s the read instant falls in the tail of a full-scale step, so the fast
mode's time constant is fitted on that tail, between 3% and 0.1% of the
step, and the memory is the share that the read keeps beyond the model's own
settling.

.. include:: model_parameters_fast.rst

Gain trim in production test
----------------------------

The production procedure (python/scstage/trim.py) runs on the tester through
the hold mode. It applies two DC input levels of plus and minus 0.18 V at
codes 8 and 24, freezes the stage at each, and reads the held output within
10 us of held rising. It computes the gain at each code, interpolates the
code that gives a gain of 2, and then checks that code with two fresh reads.
It waits for held to fall and rise again between levels, and it writes no code
when a reading is missing, garbled or saturated, or when the code falls
outside 0 to 31.

The code chosen at 10 MS/s also serves 20 MS/s, with a gain error of 0.042%
at most over the corners and seeds (gain_error_20 row), because the fast
mode's gain unit makes up for its lower loop gain. Code 16 gives a gain of
2.000 at tt. Code 0 gives 1.91% to 1.95% more and
code 31 1.68% to 1.74% less than a gain of 2 over the corners (trim span
bench, whole CI run named above). Every code adds to Cf and
the gain goes as 1/Cf, so the step between codes shrinks with the code, and
the step from code 0 to 1, about 0.13% of the gain, is the largest. The
step from code 15 to 16, where every bit changes, is 0.12% from 1 + Cs/Cf at
the drawn sizes, so mismatch would have to add some 8% of a unit at that
carry to make it the larger one.

.. figure:: trim_transfer.png

   Gain against code at each corner and mismatch sample, trim bench.

Hold mode
---------

When hold_req is asserted, the stage completes the next sampling phase,
amplifies that sample, and then keeps phi2 high and phi1 low, so the output
stays in the amplification phase. held rises on the next rising edge of phi1,
when the output has settled, and the tester's read starts there. The droop
row gives the output's change over a 10 us read. When hold_req falls, freeze
and held clear on a rising edge of phi2 and sampling resumes. rst_n clears the
request and held at once but releases the stage only on a rising edge of
phi2, so no sampling phase is cut short.

The hold logic is rtl/hold_ctrl.sv. Its self-checking testbench runs it inside
the real-number model, and it goes through the kit's stock OpenROAD flow with
its slow and fast corners and a 5% derate (rows above).

Real-number model
-----------------

rtl/sc_gain_stage_model.sv models the whole stage in SystemVerilog around the
hold logic. In each amplification phase the output moves from the previous
sample toward (1 + Cs/Cf(code)) (1 - gain error) times the sampled input, plus
the offset and the memory term. It slews at the measured rate while the error
exceeds slew rate times tau, then settles exponentially with tau, after a dead
time from the phi2 edge. The sample carries a seeded gaussian draw of the
input-referred noise, and the output droops while phi2 is high. The model
bench measures every parameter but the droop on the transistors at each
corner, from one transient of the stage (offset, a small step for tau, DC
levels for the gain, a large step for the slew rate and the memory), the noise
deck and an AC run of the kit's capacitors. The droop is not measured there,
because those runs hold for less than 1 us. Its default is the hold bench's
0.0059 mV over 10 us at ff_hot from the whole CI run of commit 5535790, and
the model bench runs the model with no droop.

.. include:: model_parameters.rst

The model leaves out the common-mode loop, the sampler's nonlinearity and
charge injection beyond the offset, the OTA's nonlinearity beyond the gain at
the DC levels where it was measured, the feedforward kick at the start of the
amplification phase, the output's drift in the sampling phase and the slow
tail of the gain-boost doublet at ss_cold. Its agreement with the transistors
was measured only on the settle bench's step (-0.45 V to +0.45 V differential
output at code 16), at the read instant and from 40 to 47.5 ns after the phi2
edge, with the pin fast tied low. Two more rows read the same step at 45 ns
with the pin driven low from a testbench variable, one set at time zero and
one x until 1 ns. The SNDR row is a 1024-sample coherent sine at -1 dBFS on
the model with its noise on.

.. figure:: model_step.png

   Model against transistors on the settle step at each corner, model bench.

Layout
------

The OTA core (OTA, boost amplifiers, CMFB and the fast sections with their
gate-line switches) is drawn by layout/ota_core.py in 136.5 um by 235.3 um,
with the input pair and every section pair in common-centroid form with
dummies, and guard rings around the pair. The trim array, sampler, bias and phase generator are
not drawn yet.

.. figure:: ota_core_layout.png

   The drawn OTA core.
