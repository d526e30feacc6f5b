# SSECE harvesting interface

SSECE is a self-tuning piezoelectric harvesting interface for IHP SG13G2. It takes a piezoelectric harvester through shorted synchronous electrical charge extraction twice per vibration period. The piezo is shorted for a time set by an 8-bit code, left open until its rectified voltage peaks, emptied into an off-chip 220 uH inductor, and the inductor is then emptied into the storage capacitor. Shorting the piezo before each open circuit shifts the harvester's effective resonance toward the vibration frequency, and a perturb-and-observe search in the logic moves the code toward the highest harvested power.

```
 piezo pa,pb ──┬──────────── M0 (short) ─────────────┐
               └─ nvc ── vrec ─ M1 ∥ M1N ─ vx ─ L 220u ─ lx ─ M3 ── vout (storage)
                   │                M2 to gnd       M4 (two stacked) to gnd
                   │                  │ vx
   peak_detector ◄─┤       zc_comparator (ZVC/ZCC, drawn) ──► zc
   power_sense   ◄─┘                                     │
        │ up              power_stage: drivers, level shifters, phase latches
        ▼                        ▲ sc_done      │ in_sc
   ssece_ctrl (SystemVerilog, vcore): SC counter, search
   bias_mirror: 100 nA from the bench, scaled copies to every block
```

Every analog block is a hand-written SPICE subcircuit in `ip/` on sg13_hv devices, and the top `ip/ssece.spice` holds instances only. The comparator is also drawn (`layout/zc_comparator.py`, picture in `doc/zc_comparator_layout.png`) and every whole-circuit bench simulates its extracted netlist. The controller is `rtl/ssece_ctrl.sv`; in the whole-circuit decks it runs in Icarus through ngspice's d_cosim with bridges that have real edges and output resistance (`ip/ssece_logic.spice`), and `flow/run_flow.sh` takes it through the kit's stock OpenROAD flow. The Python model in `model/` runs the harvester phase by phase with the search in the loop, with every parameter measured at the corner by the model bench, and carries the records too long for ngspice (calibration over 500 periods, the 256-code sweep, a frequency step).

## Power stage

In EXT the piezo is emptied through the nvc, M1 (16 mm PMOS) and M1N (8 mm NMOS) into the inductor. M1N carries the last volt, which M1 cannot pass once vrec falls near its threshold. At ZVC the blanked comparator output turns M2 on and starts to turn M1N and M4 off ahead of the phase latch, which then confirms the phase. M2 conducts before M1N is off, so vx never falls onto M2's junction, and the vrec discharge switch then holds vrec at ground through TR and SC. M1's gate is held low in SC, EXT and TR and follows vrec through 1 Mohm in OC. M4 is two stacked 10 mm NMOS with the upper gate on vout. It turns off hard and back on softly after the ZCC, so lx falls from M3's diode to ground over about 12 ns.

## Results

All figures below come from the `.ci/run` of revision 6a465c3 on a clean clone with ../shared beside it (8 cores): SIGNOFF OPEN for ssece with every failure on signoff/pending, SIGNOFF PASS for zc_comparator, 43 minutes and 329 CPU-minutes. The `.ci/run` of e99ead3, which changes only documents and the reasons on signoff/pending, gave the same values.csv (43 minutes, 314 CPU-minutes). The drawn comparator is simulated from its extracted netlist and every other block from its schematic. The run's values.csv and run logs give every figure of the tables below. A dash marks a corner where the row is not set.

| row | limit | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|---|
| efficiency_typ (%) | >= 75 at typ | 79.2 | | | | |
| efficiency (%) | >= 70 | 79.2 | 73.2 | 72.5 | 80.5 | 84.2 |
| zcc_residual (%) | <= 15 | 2.3 | 1.7 | 1.4 | 3.7 | 2.2 |
| offset_sigma (mV), extracted | <= 4, 30 samples at slow | | 1.87 | | | |
| sequence_typ, sequence (code 0, 64) | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| sc_duration (clocks), code 32 | <= 1 | 0.38 | 0.32 | 0.12 | 0.40 | 0.90 |
| low_voltage_yield | 1 in 30 of 30 samples at slow | | fails: samples 5, 7, 11, 14 and 19 stop between 5.1 and 6.1 ms, near the first peak | | | |
| tracking (case 1, 2) | 1 | 1, 1 (160 and 208) | | | | |
| controller_power (uW) | <= 2 at typ | 1.04 (0.86 analog, 0.18 logic) | | | | |
| calibration_52, calibration_56, sece_gain_52, model_agreement | model rows | not built | | | | |
| logic_bench, flow_violations, slack_slow, slack_fast | logic rows | not built | | | | |

Rows of the project's own configuration:

| row | limit | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|---|
| gate_stress (V), every sg13_hv device | <= 3.3 | 3.23 | 3.20 | 3.18 | 4.02 | 3.59 |
| zvc_chain (ns), ZVC to M2 on and M1N, M4 off | <= 40 | 28.9 | 26.5 | 29.1 | 31.6 | 30.6 |
| startup (forced EXT, forced TR, code 64) | 1 | 1, 1 | 1, 1 | - | - | - |
| startup_current (mA) | <= 10 | 0.0004, 0.50 | 0.0005, 0.43 | - | - | - |
| zvc_delay (ns), comparator alone, extracted | <= 20 | 12.1 | 14.7 | 14.5 | 14.5 | 17.1 |
| zcc_error (mV), extracted | -2 to 2 | 0.56 | 0.35 | 0.28 | 0.91 | 0.48 |
| early_extraction_level (V) | 3.05 to 3.25 | 3.170 | 3.128 | 3.129 | 3.167 | 3.209 |
| early_extraction_level_mismatch (V), 30 samples | 3.05 to 3.25 | - | - | 3.111 to 3.149 | - | - |
| pk_delay (ms), 2.9 V and 1.0 V peaks | <= 0.2 | 0.163 | 0.155 | 0.190 | 0.163 | 0.172 |
| pk_hold, pk_reset | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| peak_detector_power (nW) | <= 400 at typ | 349 | - | - | - | - |
| reference_startup (ms) | <= 1 | 0.25 | 0.33 | 0.30 | 0.31 | 0.19 |
| hold_droop (mV) at fast | -1 to 1 | - | - | - | - | -0.23 |
| bias_copies (%) | -10 to 10 | 2.5 | 0.5 | 0.8 | 3.8 | 3.9 |

The gate stress is the worst |Vgs| or |Vgd| over every sg13_hv device, read at the device terminals. The worst devices are M1 (typ), M1's pull-down (slow, slow_hot), the stacked PMOS of the s0 set gate at the first clock edge after reset (slow_high) and M0 with pb below ground (fast). M3's drain junction is forward-biased by 1.18 V at slow and slow_hot between M4 off and M3 on, and the nvc's NMOS by about 0.5 V elsewhere.

The zc_comparator configuration (kind analog) passes DRC with zero errors, LVS, extraction and its offset_sigma row (1.87 mV on the extracted layout), and catches both planted faults (SIGNOFF PASS in the same `.ci/run`, 14 CPU-minutes).

Where the energy goes, as shares of the piezo energy at the peak (extraction bench, the lower of the two half-cycles, `loss_*_pct`):

| loss (%) | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|
| charge left on Cp | 3.2 | 3.9 | 3.0 | 4.3 | 2.3 |
| nvc | 7.3 | 7.9 | 8.5 | 7.6 | 6.9 |
| M1, M1N | 0.5, 0.2 | 1.2, 0.5 | 1.3, 0.4 | 0.3, 0.2 | 0.2, 0.2 |
| M4 | 0.7 | 0.8 | 1.1 | 1.1 | 1.8 |
| inductor in EXT, in TR | 5.2, 2.6 | 5.0, 3.7 | 5.1, 3.7 | 5.1, 2.0 | 5.5, 2.1 |
| M2, M3 | 0.8, 0.9 | 1.8, 1.9 | 2.3, 2.2 | 0.5, 1.1 | 0.5, 1.5 |
| balance | -0.5 | 0.1 | 0.0 | -2.5 | -5.3 |

The balance closes the table. It holds M3's leakage over the half-cycle, and it goes negative where M3's well diode carries part of the transfer during the dead times, which the efficiency (energy through M3's channel) does not count. The residual on Cp is measured at the end of TR, after the nvc has drained it into the held vrec.

Tracking case 1 ends at code 160 and case 2 at 208 (holds 0.372 V newer against 0.333 V older, and 0.309 V against 0.466 V). Other figures of the same runs: the residual on Cp is 0.41 V (fast) to 0.56 V (slow_high), the inductor peaks near 26.5 mA, the highest vrec is 2.79 V, and the early-extraction reference draws most of the peak detector's 349 nW. The logic synthesizes to 422 kit cells and draws about 181 nW at typ (`rtl/logic_power.sh`, from the first circuit's notes, not rerun).

Outside the sign-off, `make crossings` ran the shortest bench of every block and of the whole circuit at three crossed corners (ff at 1.6 V and 70 C with bcs passives, ss at 1.6 V and 0 C with bcs passives, ff at 3.3 V and 70 C with wcs passives) on revision e99ead3. Every block row met there, and the switching bench ran through at all three (ZVC chain 25.3 to 30.4 ns, gate stress 3.23 to 3.59 V). The sequence bench ran through at the two ff crossings and stopped with timestep too small at 16.18 ms at ss with bcs passives (doc/failures.md, signoff/pending).

## CPU

CPU seconds of the runs of each bench in the `.ci/run` of revision 6a465c3, read as the wall time of each run folder. Every ngspice run is single-threaded and the run used 7.7 of the 8 cores on average, so these are close to CPU time. The whole `.ci/run` took 329 CPU-minutes against the 200 it should stay within (signoff/pending, ci-cpu_budget), so on a 2-core machine it would not finish inside CI's 120 minutes.

| bench | runs in the sign-off | CPU per run (s) | sign-off total (CPU-min) |
|---|---|---|---|
| extraction (29.4 ms) | 5 | 565 to 597 | 48 |
| sequence (15 to 17 ms, nominal, start-up and 30 mismatch runs) | 49 | 82 (stopped) to 358 | 238 |
| switching | 5 | 117 to 135 | 10 |
| tracking | 2 | about 195 | 6 |
| controller_power (29.4 ms) | 1 | about 445 | 7 |
| comparator_offset (30 samples at slow, extracted) | 30 | 16 to 34 | 11 |
| comparator_timing, peak_detector (with 30 samples), peak_detector_startup, power_sense, bias_mirror | 51 | 1 to 21 | 9 |
| signoff/zc_comparator.toml (DRC, LVS, extraction, offset_sigma, two faults) | | | 14 |

The bench clock has tanh edges and one breakpoint after each rising edge, which took the sign-off from 510 to about 235 CPU-minutes with a 10 us step limit. The decks now hold the step to 4 us, which brought it back to 329 (that run also has the slope clamp, doc/failures.md). Switching events now set the CPU: each phase-latch flip with its decode and drivers takes 600 to 1,200 time points.

Every row that is not met is on `signoff/pending` with its reason, and `doc/failures.md` keeps the design failures and each attempt at a missed limit.

## Using it

The tools are the ones on this machine's image (ngspice 45, Icarus 13, KLayout 0.30 with the kit's PCells, Magic and Netgen, Yosys with read_slang, OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that every failure is on `signoff/pending`.

```
make main      # the whole circuit at the typical corner (extraction bench)
make test      # measurement-code tests and the logic's Icarus tests
make layout    # the drawn comparator, build/gds/zc_comparator.gds
```

`make sim BENCH=sequence CORNER=slow` runs one bench at one corner, and `make signoff` runs every check of both configurations. `make flow` takes the logic through the kit's stock OpenROAD flow (`flow/run_flow.sh`, about 6 minutes on 2 cores) and prints the route violations and the slack at the slow and fast corners. `make efficiency-sweep` runs the extraction bench at typ and slow_hot for peaks of 1.0 to 3.0 V (12 runs, three at once, about 27 minutes) and writes `doc/efficiency_sweep.csv`. `make plots` redraws the datasheet pictures under `doc/` and needs matplotlib (`pip install matplotlib`), which nothing else in the project imports. None of these three is part of CI.

The model has a command-line entry for other harvesters and vibration profiles. It takes a parameter file of one corner (the model bench writes `model_parameters.json` into each of its run folders, and `tests/cases/model_params_typ.json` is a hand-typed example), the harvester (k², Q, Cp, short-circuit resonance) and a CSV of drive frequency and amplitude over time, and writes the code and the harvested power per vibration period:

```
python3 -m model.cli --parameters tests/cases/model_params_typ.json \
  --profile tests/cases/model_profile_step.csv --out build/profile.csv --k2 0.21 --q 25 --cp 24e-9 --resonance 51
``` `make crossings` runs the shortest bench of every block and of the whole circuit at three crossed corners (mk/crossings.toml), outside the sign-off. `make conditions` regenerates `benches/harvester_conditions.inc` (settled harvester states and drive levels) from the model in `model/` in about two minutes. `make layout-png` redraws the layout picture.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | one leaf block a file, the logic bridge and the top |
| layout/ | the comparator's layout script and its picture script |
| rtl/ | the controller, its co-simulation shell and the power estimate |
| benches/ | ngspice decks, bench models, the generated harvester conditions, the measurement scripts |
| model/ | the harvester and interface model, the search, the figures and the command-line entry (`python3 -m model.cli`) |
| flow/ | the OpenROAD flow script for the logic, its constraints and its figures |
| signoff/ | the configurations, the locked limits and the pending list |
| mk/ | make fragments and the crossed-corner configuration, which CI does not run |
| tests/ | measurement-code tests, the logic's Icarus benches and the planted faults |
| doc/ | datasheet, design review table, design failures, plots and their script |
