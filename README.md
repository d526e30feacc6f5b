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

The figures below come from the `.ci/run` of revision ec421af on a clean clone with ../shared beside it (8 cores): exit 0, make test 212 passed, SIGNOFF OPEN for ssece (32 of 33 spec items; gate_stress fails and is on signoff/pending; both planted faults caught) and SIGNOFF PASS for zc_comparator, 37.3 minutes and 227 CPU-minutes (13,495 s user and 102 s system by /usr/bin/time). The model figures come from the model with the parameters that the model bench measured at each corner in that run. The drawn comparator is simulated from its extracted netlist and every other block from its schematic. A dash marks a corner where the row is not set.

| row | limit | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|---|
| efficiency_typ (%) | >= 75 at typ | 79.2 | | | | |
| efficiency (%) | >= 70 | 79.2 | 73.2 | 72.5 | 80.5 | 84.2 |
| zcc_residual (%) | <= 15 | 2.2 | 2.0 | 1.7 | 3.9 | 1.8 |
| offset_sigma (mV), ZCC mode, extracted | <= 4, 30 samples at slow | | 0.81 | | | |
| offset_sigma_zvc (mV), ZVC threshold, extracted | <= 4, 30 samples at slow | | 0.96 | | | |
| sequence_typ, sequence (code 0, 64) | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| sc_duration (clocks), code 32, settled start | <= 1 | 0.30 | 0.18 | 0.34 | 0.31 | 0.22 |
| low_voltage_yield, settled start at a 1.2 V peak | 1 in 30 of 30 samples at slow | | 1 in 30 of 30 | | | |
| tracking (case 1, 2) | 1 | 1, 1 (160 and 208) | | | | |
| controller_power (uW) | <= 2 at typ | 1.06 | | | | |
| calibration_52 (%), model | >= 90 | 97.6 | 98.5 | 98.8 | 97.6 | 98.6 |
| calibration_56 (%), model | >= 90 | 99.99 | 99.96 | 99.99 | 99.99 | 99.96 |
| sece_gain_52, model (stretch) | >= 1.3 | 2.60 | 2.63 | 2.60 | 2.67 | 2.57 |
| model_agreement (%), energy per cycle at code 64, fitted at 2.2 V | <= 10 at typ | 2.56 | | | | |
| logic_bench (failures) | 0 | 0 | | | | |
| flow_violations, slack_slow (ns), slack_fast (ns) | 0, >= 0, >= 0 | 0, 0.252, 0.092 | | | | |

The flow's violation count is the detailed router's last count plus the items of the kit's KLayout deck run with its density rules off (`flow/run_flow.sh`): the stock `make drc` finds 15 items, all of them global or window density of Activ, GatPoly and the metals, which judge a whole chip and not a 185 um block that gets its fill at the top. The slack is the lower of setup and hold with one Liberty corner loaded at a time, on the routed netlist with its SPEF, with a 5 % derate; the track lines, which follow in_sc through one gate, carry no output delay and are held to 100 ns from in_sc.

Rows of the project's own configuration:

| row | limit | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|---|
| gate_stress (V), every sg13_hv device | <= 3.3 | 3.20 | 3.25 | 3.21 | 4.01 | 3.59 |
| zvc_chain (ns), ZVC to M2 on and M1N, M4 off | <= 40 | 29.2 | 25.6 | 28.8 | 32.5 | 29.3 |
| startup (forced EXT, forced TR, code 64) | 1 | 1, 1 | 1, 1 | - | - | - |
| startup_current (mA) | <= 10 | 0.0004, 0.50 | 0.0005, 0.43 | - | - | - |
| zvc_delay (ns), comparator alone, extracted | <= 20 | 11.2 | 12.4 | 12.5 | 15.2 | 18.2 |
| zcc_error (mV), extracted | -2 to 2 | 0.53 | 0.54 | 0.51 | 0.91 | 0.31 |
| early_extraction_level (V) | 3.05 to 3.25 | 3.170 | 3.129 | 3.129 | 3.168 | 3.210 |
| early_extraction_level_mismatch (V), 30 samples | 3.05 to 3.25 | - | - | 3.098 to 3.152 | - | - |
| pk_delay (ms), 2.9 V and 1.0 V peaks | <= 0.2 | 0.163 | 0.156 | 0.191 | 0.163 | 0.172 |
| pk_hold, pk_reset | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| peak_detector_power (nW) | <= 400 at typ | 351 | - | - | - | - |
| reference_startup (ms) | <= 1 | 0.25 | 0.33 | 0.30 | 0.31 | 0.19 |
| hold_droop (mV) at fast, tracking and preset holds | -1 to 1 | - | - | - | - | -0.23, -0.35 |
| bias_copies (%) | -10 to 10 | 2.5 | 0.5 | 0.8 | 3.8 | 3.9 |

The gate stress is the worst |Vgs| or |Vgd| over every sg13_hv device, read at the device terminals. The worst devices are the middle PMOS of the s1 set gate's stack as rst falls at the reset release (slow_high) and M0 with pb below ground (fast), and the other corners stay below 3.3 V. M3's drain junction is forward-biased by 1.18 V at slow and slow_hot between M4 off and M3 on, and the nvc's NMOS by about 0.5 V elsewhere.

The zc_comparator configuration (kind analog) passes DRC with zero errors, LVS, extraction and its two offset rows on the extracted layout, and catches both planted faults (SIGNOFF PASS in the same `.ci/run`, about 4 minutes of wall time). Substrate ties run the length of the row below and above the devices, so no N+ Activ lies more than 15 um from a tie, inside the kit's 20 um (LU.b). The sign-off's KLayout deck flags only an N+ Activ shape with no tie within 20 um at all, so that distance was read on the drawn GDS outside the sign-off, by KLayout region arithmetic: no N+ Activ outside the n-wells is left once everything within 15 um of a substrate tie is taken away. Over those 30 samples at slow the ZCC offset spans -1.90 to 1.43 mV and the ZVC threshold -16.0 to -12.6 mV, with ib from an ideal 50 nA source. With ib fed from bias_mirror as in the top level (`make offset-bias`, 100 samples, extracted, run on revision c09784d outside the sign-off) the sigmas are 1.16 mV (ZCC) and 1.43 mV (ZVC), the ZVC threshold spanning -17.7 to -10.6 mV. Without mismatch the extracted comparator's ZVC threshold is -12.5 mV (fast) to -15.9 mV (slow_high) over the five corners (signoff sim of comparator_offset with no samples, same circuit).

Where the energy goes, as shares of the piezo energy at the peak (extraction bench, the lower of the two half-cycles, `loss_*_pct`):

| loss (%) | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|
| charge left on Cp | 3.1 | 3.9 | 3.0 | 4.2 | 2.3 |
| nvc | 7.3 | 7.8 | 8.5 | 7.6 | 6.9 |
| M1, M1N | 0.5, 0.2 | 1.2, 0.5 | 1.3, 0.4 | 0.3, 0.2 | 0.2, 0.2 |
| M4 | 0.7 | 0.8 | 1.1 | 1.1 | 1.8 |
| inductor in EXT, in TR | 5.2, 2.6 | 5.0, 3.7 | 5.1, 3.7 | 5.1, 2.0 | 5.5, 2.1 |
| M2, M3 | 0.8, 0.9 | 1.8, 1.9 | 2.3, 2.2 | 0.5, 1.1 | 0.5, 1.6 |
| balance | -0.5 | 0.1 | 0.0 | -2.5 | -5.4 |

The balance closes the table. It holds M3's leakage over the half-cycle, and it goes negative where M3's well diode carries part of the transfer during the dead times, which the efficiency (energy through M3's channel) does not count. The residual on Cp is measured at the end of TR, after the nvc has drained it into the held vrec.

Tracking case 1 ends at code 160 and case 2 at 208 (holds 0.371 V newer against 0.333 V older, and 0.310 V against 0.465 V). Other figures of the same runs: the residual on Cp is 0.41 V (fast) to 0.56 V (slow_high), the inductor peaks near 26.5 mA, the highest vrec is 2.79 V, and the early-extraction reference draws most of the peak detector's 351 nW. The controller power is 0.86 uW analog and 0.20 uW logic; the logic synthesizes to 474 kit cells (`rtl/logic_power.sh`), twice the 100 nW of the plan's budget, mostly the clock pins of its 68 flops.

The model bench measures the model's parameters at each corner and then runs the model (`benches/model_bench.py`). The power path's parameters come from the whole-circuit extraction deck at the corner, cut 0.95 ms after its open-circuit start, just after the first transfer: the residual on Cp at the ZVC, the EXT and TR path resistances that give the same energies, R(M2) and the comparator's delay and offset as seen through the phase latches. Block runs give the rest: the switch network's leakage from vrec at 2.8 V in OC, the detector bench's early-extraction level and pk delay, and three power-sense decks (the divider ratio and the droop of both holds over a 308 ms window, the decision on a ladder of preset hold differences in both orders at the nominal corner and over five mismatch seeds, and the input noise from .noise, an estimate). The calibration rows take the worst of the nominal sense offset and +-3 sigma.

| figure (model bench) | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|
| optimum code at 52 Hz, 56 Hz | 185, 108 | 185, 108 | 185, 107 | 185, 108 | 185, 108 |
| code after 500 periods from code 0, 52 Hz | 177 | 179 | 179 | 177 | 179 |
| decision error from the SC's clock quantization (% of the divided peak, budget 0.5) | 1.04 | 1.03 | 1.22 | 1.07 | 1.03 |
| dither at convergence (codes, % of power) | 3, 3.0 | 3, 2.0 | 3, 2.1 | 3, 3.1 | 4, 1.9 |
| 53 Hz at a 3.0 V steady peak: highest pk (V), collapse | 3.02, no | 3.02, no | 3.02, no | 3.02, no | 3.02, no |
| 52 to 56 Hz step: periods back within 90 % | 16,466 | 16,460 | 16,476 | 16,466 | 16,492 |
| energy per cycle, code 64, 52 Hz (nJ) | 144.4 | 134.2 | 132.0 | 144.8 | 148.1 |
| residual at the ZVC (V) | 0.70 | 0.76 | 0.73 | 0.75 | 0.62 |
| EXT, TR path resistance besides the inductor (ohm) | 4.7, 2.4 | 6.3, 4.5 | 6.8, 5.4 | 4.9, 1.9 | 4.3, 1.7 |
| R(M2) (ohm) | 1.39 | 2.28 | 2.95 | 1.12 | 1.25 |
| comparator and latch delay (ns), offset (mV) | 27.2, -1.20 | 20.4, -1.36 | 22.6, -1.63 | 32.7, -1.58 | 29.8, -1.03 |
| OC leakage from vrec (nS) | 1.1 | 0.26 | 4.3 | 0.26 | 57.9 |
| sense offset, nominal and sigma over 5 seeds (mV) | 0.13, 1.52 | 0.13, 1.36 | 0.13, 1.73 | 0.13, 1.36 | -0.13, 1.73 |
| sense noise per strobe (uV rms, .noise estimate) | 10.1 | 10.1 | 12.3 | 8.6 | 10.6 |

The frequency step takes that long because the step lands inside the 1024-window hold, which the search serves out before it searches again (about 1,000 windows of 16 periods). The agreement bench fits the path parameters on the same 0.95 ms cut at a 2.2 V peak and compares the model's energy per cycle at the rated 2.8 V peak with the whole extraction deck, a run the model was not fitted on. Its two half-cycles differ by 2.7 % at typ (the first starts from the model's ideal orbit), so the bench adds both rather than doubling one, and prints the difference (half_cycle_change_pct). The EXT resistance fitted at 2.2 V is 6.3 ohm against 4.7 ohm at 2.8 V, which accounts for most of the model's shortfall. The leakage comes from a 200 us run after the operating point. At slow it is 0.26 nS in this run, the same as at slow_high, where the runs of 662a02a and 2cdff1f gave 12.6 and 21.0 nS with the same switch network and the earlier comparator; we have not traced what moved it. The highest pk of the 53 Hz case at fast is 3.02 V in this run, where the run of 662a02a reached the early-extraction level (3.21 V); the amplitude does not collapse in either, and we have not traced which parameter moved it. The datasheet is `doc/datasheet.md`.

Outside the sign-off, `make crossings` runs the shortest bench of every block and of the whole circuit at three crossed corners (ff at 1.6 V and 70 C with bcs passives, ss at 1.6 V and 0 C with bcs passives, ff at 3.3 V and 70 C with wcs passives), with the sequence bench both from reset (code 64) and from the settled start (code 32). On revision f5bb570 (the detector with its 4 pF NOR load, the comparator extracted) the sequence bench ran through at all three crossings from both starts, with the phases in order and an SC error of 0.03 to 0.37 clock from reset and 0.02 to 0.56 clock from the settled start. At ss with bcs passives the settled start's operating point still fails, and that run begins from ngspice's transient fallback (signoff/pending, crossing-whole_circuit). Every block row of the sign-off's corners held there except gate_stress (3.22 to 3.59 V, where 3.59 V at ff and 3.3 V is the M0 case of the fast corner), so the target still exits with an error. The ZVC chain took 25.3 to 30.9 ns, the comparator 10.7 to 14.0 ns with a ZCC error of 0.22 to 0.77 mV and a ZVC threshold of -10.3 to -16.2 mV, the early-extraction level was 3.163 to 3.176 V, the pk delay at most 0.190 ms, the reference started within 0.18 to 0.30 ms, the hold droop stayed within 0.34 mV and the bias copies within 3.9 %. The detector drew 476 nW at 3.3 V, where its row is not set.

## Bench starts

Whole-circuit benches start from the harvester's settled state, taken from the model (`benches/harvester_conditions.inc`, written by `make conditions`). The extraction, controller-power and model runs and the sequence bench's default start begin in the open circuit 0.6 ms before a peak. The phase latches are held in OC at the operating point, the bench steps the piezo's charge in over 100 us, and the logic gets its reset from its bench shell (`benches/reset_ctrl.sv`), because the rst_n pin would also put the latches into SC. The step is slow enough that M1's gate follows vrec through its 1 Mohm and the detector's slope stage sees vrec rise before the arm level is passed, and the orbit it leaves is the settled one to within the charge taken by vrec's own capacitance.

The sequence bench's default start (start 3) runs at a reduced drive whose settled peak is 1.2 V, the bottom of the detector's range, through one cycle of the four phases into the next OC. It ends 3.3 ms after the start at code 32, with 1.5 ms kept for the detector's delay under mismatch, and gives the rows low_voltage_yield and sc_duration. The sequence rows start from reset (start 0) and the start-up rows from the forced EXT and TR states (starts 1 and 2), with the harvester partway into an open circuit and Cp empty.

## CPU

The table gives the seconds of each run of each bench in the `.ci/run` of revision ec421af, read as the wall time of its run folder (first to last file written). Every ngspice run is single-threaded, so these are close to its CPU time, and the flow runs on two threads. That `.ci/run` took 227 CPU-minutes (13,495 s user and 102 s system by /usr/bin/time) and 37.3 minutes on 8 cores, with nothing else running, over the 200 CPU-minutes that keep two cores inside CI's 120 minutes (signoff/pending, ci-cpu_budget). The `.ci/run` of f5bb570, whose circuit differs only by the comparator's upper substrate tie, took 159 CPU-minutes and 27.3 minutes on the same kind of machine. Each bench's runs here were 1.2 to 1.8 times as long as in that run, the Icarus logic bench and the OpenROAD flow among them, which the tie does not touch, and the switching bench at typ took 110 s of CPU on either revision, run side by side on this machine after the `.ci/run` (signoff sim, one thread each). The figure follows the machine: b0e57e6 took 181 CPU-minutes, and the circuit of c09784d 444 CPU-minutes and 74.6 minutes on a machine about half as fast per time point.

The settled starts cut the simulated time: a low-voltage-yield or SC-length run covers 3.3 ms instead of 15 to 17 ms, the extraction and controller-power runs 19.8 ms instead of 29.4 ms, and the model bench's power-path run 0.95 ms instead of 10 ms. On the machine of the c09784d run a run from reset at typ and code 64 took 15,018 time points and 496 s of CPU, 33 ms a point against the 20 ms that the review measured for the run of 549bf42. The agreement bench makes two transistor runs (the 0.95 ms fit at 2.2 V and the whole 2.8 V deck), and the swapped-sense fault reruns the model bench at five corners.

| bench | runs in the sign-off | seconds per run | sign-off total (min) |
|---|---|---|---|
| extraction (19.8 ms from the open circuit) | 5 | 336 to 369 | 30 |
| sequence from reset (15 to 17 ms, sequence rows) | 10 | 183 to 226 | 34 |
| sequence from the forced EXT and TR states (start-up rows) | 4 | 222 to 231 | 15 |
| sequence from the settled open circuit (3.3 ms, 5 nominal and 30 mismatch runs) | 35 | 65 to 94 | 45 |
| switching | 5 | 101 to 108 | 9 |
| tracking | 2 | 134 to 137 | 5 |
| controller_power (19.8 ms) | 1 | 306 | 5 |
| model (0.95 ms of the extraction deck, block runs, the model) | 5 | 326 to 354 | 28 |
| agreement (0.95 ms fit at 2.2 V, the whole extraction deck, block runs, the model at typ) | 1 | 599 | 10 |
| logic (Icarus) | 1 | 16 | 0.3 |
| flow (OpenROAD, two threads) | 1 | 166 wall | 3 |
| comparator_offset (30 samples at slow, extracted) | 30 | 12 to 28 | 10 |
| comparator_timing, peak_detector (with 30 samples), peak_detector_startup, power_sense, bias_mirror | 51 | 0 to 18 | 8 |
| faults: sense_inputs_swapped (model at five corners) and step_never_halves (logic) | | | 10 wall |
| signoff/zc_comparator.toml (DRC, LVS, extraction, offset_sigma and offset_sigma_zvc, two faults) | | | 4 wall |

The model's own CPU is 18 to 21 s a corner in the ec421af run (`model/figures.py`: the 256-code sweeps at 52, 53 and 56 Hz, three 500-period searches a frequency, the 53 Hz case and the 17,000-period frequency step); the rest of the model bench is the 0.95 ms extraction run and the block runs (about 4 minutes of power-sense ladders over five seeds at the load of the c09784d run). The bench clock has tanh edges and one breakpoint after each rising edge, and the decks hold the step to 4 us. Switching events set the CPU: each phase-latch flip with its decode and drivers takes 600 to 1,200 time points.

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
```

`make crossings` runs the shortest bench of every block and of the whole circuit at three crossed corners (mk/crossings.toml), outside the sign-off. `make offset-bias` runs the comparator's offset bench over 100 mismatch samples at slow with ib fed from bias_mirror, as the top level feeds it (mk/offset_bias.toml, about 45 CPU-minutes), also outside the sign-off. `make conditions` regenerates `benches/harvester_conditions.inc` (settled harvester states and drive levels) from the model in `model/` in about two minutes. `make layout-png` redraws the layout picture.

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
