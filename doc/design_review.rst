Design review findings
======================

The plan was reviewed before design work by readers who had no part in it. They worked cases by hand and with small models of the bench harvester. The table keeps each serious finding, its severity, the fix and the run or test that covers it today. Where nothing covers a finding yet, the row says so and why.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Windows of one or two periods read the immediate effect of a code change (96 to 128 at 52 Hz lowers the next four peaks although the settled peak rises by 11 %), so the search stalls near 55 % of the optimum.
     - high
     - Decisions compare settled peaks only. W = 16 is the default, W of 1, 4 and 8 stay selectable.
     - model bench, rows calibration_52 and calibration_56 (W = 16 from code 0, periods 451 to 500, at the five corners); the logic bench converges from code 0 to the model table's optimum at 52 to 56 Hz (tests/rtl/tb_model.sv, row logic_bench), and tb_search checks the window lengths.
   * - 2
     - The tracking bench could not show tracking within a transistor run of sensible length.
     - medium
     - Each case starts from the settled harvester at the new code with the older hold preset to the settled peak of the previous code, and one decision is judged.
     - tracking bench, cases 1 and 2 (row tracking).
   * - 3
     - From 240 going up the saturated move reads worse and the two reversal rules cancel, so the code sits at 255.
     - high
     - At a bound the step reverses, halves and moves inward in the same decision, counted once.
     - tests/rtl/tb_bounds.sv: 240 going up and 16 going down (Icarus).
   * - 4
     - At 56 Hz codes above about 215 leave peaks below the nvc threshold, a peak is skipped, and the search parks at 255.
     - high
     - The logic times the interval between SC entries and a window holding one over 340 clocks is worse.
     - tests/rtl/tb_skip.sv (340 and 341 clocks, both window positions); the model carries skipped peaks (a peak that never arms is not extracted, and the SC-entry interval is timed), and calibration_56 covers the search at 56 Hz.
   * - 5
     - A downward code step lifts the next peaks above 3.0 V (7.5 V for a code_in change from 189 to 0).
     - high
     - The peak detector also fires at an early-extraction level of 3.05 to 3.25 V, set by a bandgap reference.
     - peak_detector bench, rows early_extraction_level and early_extraction_level_mismatch, the highest vrec printed by the extraction, sequence and tracking benches, and the model bench's 53 Hz case at the measured level (highest_peak_53_measured_v, collapse_53_measured).
   * - 6
     - A minimum HV switch on 2 pF droops about 0.29 V over 308 ms at 70 C, so every decision reads better.
     - high
     - About 50 pF of MIM per hold behind a 0.3/10 um HV switch, the tracking hold as the divider's lower capacitor.
     - power_sense bench, droop_mv_a and droop_mv_b at every corner (fast: -0.23 mV over 308 ms).
   * - 7
     - A static sense error of -1 % holds the search at code 22 for every W.
     - high
     - First step 64, two strobes with swapped inputs per decision (a split counts as worse), 0.5 % static budget.
     - tests/rtl/tb_swap.sv (a comparator stuck high never makes a window better); power_sense bench (up_1 and up_2 in both orders); rows calibration_52 and calibration_56 at the nominal sense offset and at +-3 sigma of the measured offset (model bench, five seeds per corner). The first sense comparator had a 13 mV offset sigma and failed both rows; it was resized (doc/failures.md).
   * - 8
     - M1's weak pull-up could not turn it off, so M2 stayed off through TR.
     - high
     - M2 turns on at ZVC without waiting for M1; vrec is then held at ground, so M1 is off with its gate low. The one-shot pull-up of the first circuit was removed (finding 16).
     - extraction bench; switching bench, row zvc_chain.
   * - 9
     - With its gate at vout, M1 conducted in OC at vout = 1.6 V and clamped the peak.
     - high
     - M1's gate follows vrec through 1 Mohm of rhigh in OC (the first circuit used a weak PMOS keeper).
     - extraction bench at slow and slow_hot; the model bench's leakage run at every corner (leakage_ns).
   * - 10
     - Latches that start in TR with zc low, or in EXT and TR together, drain the storage.
     - high
     - Gray-coded phase latches on vout (no state has M1 with M2 or M3 with M4), a vout-domain reset from rst_n and a power-on circuit, level exits after blanking.
     - sequence bench from reset at code 0, 32 and 64, and from the latches forced into EXT and TR with the inductor at zero current (rows startup and startup_current at typ and slow).
   * - 11
     - R(M2) falls to about 0.5 ohm at 3.3 V, so the ZCC error exceeds 15 % of the peak at fast.
     - high
     - M2 sized for 1 ohm at fast with a vout gate drive (about 1.7 ohm at slow), 1 mV offset sigma as the comparator target, corner slow_high.
     - zcc_residual at five corners (extraction bench). The fixed gate level and the 30-seed zcc_residual run are not built yet.
   * - 12
     - 50 mm of off HV width leaks about 1.3 uA from vrec at 70 C, and a wide M3 leaks from the storage for most of every half-cycle.
     - medium
     - Efficiency counted through M3 from peak to peak, M3 at 5 mm for about 45 nA at fast.
     - extraction bench at fast; the model bench's leakage run at every corner (leakage_ns, about 58 nS at fast, so 0.16 uA at a 2.8 V peak), which the model carries into the peaks.
   * - 13
     - Swapping the power-sense inputs changed no model figure, so the planted fault could not be caught.
     - medium
     - The model takes the decision sign and offset from a block run with two known levels in both orders.
     - The model bench measures the decision sign and offset on a ladder of preset hold differences in both orders, and the planted fault sense_inputs_swapped (signoff/ssece.toml) must fail calibration_52.

Second review of the plan
-------------------------

Four further cases were raised by reading the plan and the specification. Each is kept below in our own words.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Status
     - Where it stands
   * - 1
     - A 2.9 V early-extraction level lies inside the allowed steady range. At 53 Hz and code 164 the search drive gives about 2.93 V, extraction then comes before the peak, the following short circuits end early, and the amplitude collapses and restarts.
     - partly fixed
     - The level now lies between 3.05 V and 3.25 V at the five corners and over 30 mismatch samples at slow_hot (peak_detector bench, rows early_extraction_level and early_extraction_level_mismatch). The model bench runs 53 Hz at the largest steady peak (3.0 V at the optimum, code held) at each corner's measured level and at 3.05 V, and a search from code 0 at that drive.
   * - 2
     - Nothing in the IP defines the early-extraction level, so a junction or threshold voltage sets it and temperature alone moves it by about 0.6 V.
     - fixed
     - A PNP bandgap biased from the detector's own mirror sets the level. It is self-biased, so it has a start-up bench and row (reference_startup), and its supply is inside the detector's power row.
   * - 3
     - Extraction takes vrec to 0 V after the hold switch has opened, the 10 pF upper capacitor drives the tap about 2 V below ground, and both holds lose charge through their switches.
     - fixed
     - The tap is grounded right after the hold switch opens (break before make, 2 to 8 ns after it in the power_sense bench) and before M1 turns on. The power_sense bench includes the vrec fall and reads a hold step below its resolution and a tap minimum of -13 to -37 mV.
   * - 4
     - The short circuit starts asynchronously to the clock and ends on an edge, so its length varies by up to one clock between half-cycles, which doubles the random decision error. in_sc also has no synchroniser.
     - still open
     - in_sc now has a two-flop synchroniser, and the SC ends on edge max(code, 1) + 1. The model carries the SC's phase against the clock exactly and prints the decision error it causes (quantization_error_52_pct, about 1.1 % against the 0.5 % budget); calibration still passes, and the prescaler is listed in signoff/pending (clock-prescaler).

Review of the first circuit
---------------------------

The first circuit was simulated at every corner and the revised plan was read again by a reviewer with no part in it. The first four rows below come from the simulations, the others from the reading (numbered as in that review).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - M1, a PMOS with its gate at ground, stops conducting once vrec falls near its threshold, so about 1.06 V stays on Cp at typ (14.4 % of the peak energy) and efficiency misses 75 %.
     - high
     - M1N, an 8 mm NMOS beside M1, gate driven from vout in EXT; the nvc doubled to 12 mm PMOS and 6 mm NMOS per side; M1 at 16 mm and M4 at two stacked 10 mm devices for the 1.6 V gate drive.
     - extraction bench, rows efficiency_typ and efficiency, and its loss shares (loss_*_pct).
   * - B
     - Between M4 off and M3 on, lx overshoots to vout + 1.2 V, so M4 sees 3.56 V (typ) and 3.98 V (slow_high); the keeper node swings to -0.48 V.
     - high
     - M4 stacked with the upper gate on vout; the keeper replaced (see 16).
     - switching bench, row gate_stress over every sg13_hv device. Still unmet at the 3.3 V corners (signoff/pending).
   * - C
     - The PULSE clock's corners are breakpoints, so the extraction run spends most of its 45,000 time points on clock edges in OC.
     - medium
     - Partly: a tanh clock with one breakpoint after each rising edge keeps the SC timing within 15 ns and halves the time points. The decks hold the step to 4 us, because longer steps let a detector transition stop the run (doc/failures.md).
     - Not covered. The CPU of each bench is listed in the README, and the budget is open in signoff/pending.
   * - D
     - The comparator had no boost near zero current.
     - medium
     - A detector on vx adds 8 uA to stage 1 and 20 uA to stage 2 below about 1 V, and triples the stage-3 sink so the trip point stays.
     - comparator_timing bench, rows zvc_delay and zcc_error, on the extracted layout.
   * - 14
     - M1N's gate at vout = 3.3 V sees 3.5 V while vx runs below ground during the ZVC delay.
     - high
     - Partly: make-before-break at ZVC keeps vx near -iL R(M2), and M2, M1N and M4 switch from the blanked zc ahead of the latch. The gate level below vout is not built.
     - switching bench, row gate_stress (unmet at slow_high and fast).
   * - 15
     - Both ends of the inductor land on junctions at the EXT-to-TR hand-over.
     - high
     - M2 turns on before M1 and M1N turn off (make-before-break at ZVC); M4 is stacked. M3 is still triggered from M4's gate, not from lx.
     - switching bench, gate_stress_max_v and junction_forward_max_v; row zvc_chain.
   * - 16
     - The one-shot pull-up from vout forward-biases the keeper's drain into the vrec well.
     - high
     - No pull-up and no keeper. vrec is held at ground in SC and TR, g1 is held low in SC, EXT and TR and follows vrec through 1 Mohm of rhigh in OC.
     - switching bench, junction_forward_max_v over every device.
   * - 17
     - The early-extraction window had no margin and no reference.
     - high
     - A PNP bandgap in the peak detector sets a level of 3.05 to 3.25 V.
     - peak_detector bench, rows early_extraction_level (five corners), early_extraction_level_mismatch (30 samples at slow_hot) and reference_startup; the model bench's 53 Hz case.
   * - 18
     - The short circuit's length follows the phase of the vibration against the clock, a 0.6 to 1.0 % difference between compared peaks.
     - medium
     - The model carries it exactly; the prescaler is not built.
     - model bench, quantization_error_52_pct at every corner; open in signoff/pending (clock-prescaler).

Review of the built circuit
---------------------------

The signed-off circuit was read netlist by netlist against the specification, its stopped mismatch runs were rerun with the detector's nodes saved, and the model was run on harvesters and vibration profiles that the project had not used. Rows 19 to 32 keep the numbering of that review. Rows marked "not built" are left for the next revision and stand in signoff/pending where a row of ours already exists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The early-extraction comparator runs on a 5 nA tail, so at fast pk comes at 3.21, 3.27 and 3.31 V for slopes of 0.4, 1.3 and 2.0 V/ms, above the 3.3 V rating at the steepest slope a code change can cause.
     - high
     - Not built: a comparator latency of 10 us near the level and a level row at 2.4 V/ms.
     - Not covered. The level is judged at 0.4 V/ms only (rows early_extraction_level and early_extraction_level_mismatch).
   * - 20
     - A late ZCC at slow_high (comparator sample 19, +2.7 mV) opens M3 with about 2.4 mA flowing back, and lx rings below ground, which puts 3.9 V across the upper M4 and M3.
     - high
     - Not built: the upper M4 gate at a fixed mid level, M4 turned on from lx falling, a short bench through the ZCC over 30 samples, and |Vds| in the stress figure.
     - Not covered. gate_stress is judged on the nominal switching bench and stays unmet (signoff/pending).
   * - 21
     - M3's drain junction carries the inductor current between M4 off and M3 on (1.18 V forward at slow), about half of it into the substrate.
     - high
     - Not built: a controlled M4 turn-off and M3 triggered from lx, with the dead time and the diode charge printed.
     - The switching bench prints junction_forward_max_v. No row yet (signoff/pending, power_stage-m3_from_lx).
   * - 22
     - Comparator sample 26 at slow has a ZVC threshold of -52.0 mV and a ZCC offset of -7.87 mV, a 12 sigma outlier that takes the residual at slow_high to 23 to 30 %.
     - high
     - A higher tail current took the input pair out of saturation at 1.6 V. Halved load resistors and long tail mirrors give 0.96 mV ZVC sigma, extracted. R(M2) is not held at its 1.6 V value.
     - comparator_offset, rows offset_sigma and offset_sigma_zvc. The 30-seed residual record is listed in signoff/pending (model-zcc_residual_seeds).
   * - 23
     - The decks tie the storage to the die without a package, so the ringing of vout at M3's turn-off is not seen.
     - medium
     - Not built: 1.5 nH and 0.1 ohm on each pad in the board model and decoupling sized against it.
     - Not covered.
   * - 24
     - Low-voltage-yield samples stop at the detector's trip at the first 1.2 V peak, where fall crawls through the NOR threshold at 0.3 V/us.
     - high
     - Fixed on the seventh attempt. The step grows to about 0.5 us over fall's ramp, and Newton failed on the step in which the NOR starts to conduct. quiet now carries 4 pF and fire_n 1 pF, so quiet moves a few hundred mV per step and the step is short again before pk and the phase latches switch. Half-latches and regenerative pull-ups, tried before, were not kept (doc/failures.md).
     - sequence bench from the settled open circuit at 1.2 V, row low_voltage_yield (30 samples at slow), 30 of 30, and outside the sign-off 30 of 30 on a second draw and 30 of 30 started from reset.
   * - 25
     - After a step from 52 to 56 Hz inside the 1024-window hold, the model stays at 11 % of the new optimum for about 15,000 periods.
     - high
     - Not built: the hold ends when the SC-entry interval moves by more than 3 clocks.
     - The model bench prints step_recovery_periods (about 16,500 periods). No row yet.
   * - 26
     - A harvester the project had not used parks the search on an orbit that extracts early every half-cycle.
     - medium
     - Not built: an early flag from the detector, and a window with an early extraction counted as worse.
     - Not covered.
   * - 27
     - The sign-off took 372 CPU-minutes, beyond what a 2-core machine can finish inside CI's 120 minutes.
     - high
     - The yield and SC-length runs start in the settled open circuit 0.6 ms before a 1.2 V peak and end after one cycle; the extraction and controller-power runs start 0.6 ms before their first peak; the model bench fits the power path on about 1 ms around one extraction.
     - The .ci/run's user time, listed by bench in the README; ci-cpu_budget in signoff/pending while it is above 200.
   * - 28
     - With a 10 % residual, lx passes vout + 0.4 V within 1 to 2 ns of M3 opening, so a rule on the junction's bias cannot hold; with a late ZCC lx falls below ground.
     - high
     - Not built: the rule becomes one on dead time and diode charge, M4 turns on from lx falling, and M0's gate level is capped below vout.
     - Not covered.
   * - 29
     - A multi-mm PMOS cannot be turned on from lx inside the 0.5 to 2 ns that lx takes to reach vout + 0.3 V.
     - high
     - Not built: the lower M4 turns off on a controlled ramp so that lx rises in about 10 ns.
     - Not covered (signoff/pending, power_stage-m3_from_lx).
   * - 30
     - At 0.28 CPU-minutes per simulated ms, 35 settled runs of half a period each would not fit the budget.
     - high
     - Each settled run covers one cycle of the four phases (3.3 ms with the detector's delay kept). reltol stays at 1e-4 and the truncation tolerance at ngspice's value, because the looser settings stopped whole-circuit runs at the ZVC or left SC unended (doc/failures.md). The stages between the latches and the drivers are unchanged.
     - As row 27.
   * - 31
     - Settled runs at the rated drive give 2.8 V peaks and twice the detector's slope signal, so they would drop the case that stopped the yield runs.
     - high
     - The settled start uses a reduced drive whose settled peak is 1.2 V.
     - sequence bench, default start (low_c32 in benches/harvester_conditions.inc), rows low_voltage_yield and sc_duration.
   * - 32
     - A regenerative trip biased through OC at 1 uA would cost about 2 uW.
     - medium
     - Applies to the regenerative trip, which is not in the circuit (row 24). The half-latches that were tried ran from vout and drew current only while switching (340 nW for the whole detector at typ).
     - peak_detector bench, row peak_detector_power (at most 400 nW at typ), once a trip stage is added.

Minor findings of the same review:

- The early-extraction reference is a feedback loop whose start-up is shown (reference_startup) but not its stability. Not built.
- The switching bench's operating point converged only through ngspice's transient fallback. The switching, tracking and controller-power decks now hold the phase latches in SC at the operating point, as the reset leaves them.
- The model's command line wrote a traceback after the whole run when the output folder did not exist. It now refuses before the run (tests/test_model_cli.py).
