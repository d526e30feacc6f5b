# SSECE harvesting interface datasheet

SSECE is a self-tuning interface between a piezoelectric harvester and a storage capacitor, built on IHP SG13G2 with sg13_hv devices wherever a node sees the piezo or the storage voltage. It takes the piezo through shorted synchronous electrical charge extraction twice per vibration period. The piezo is shorted for a time set by an 8-bit code, left open until its rectified voltage peaks, emptied into an off-chip 220 uH inductor, and the inductor is then emptied into the storage. Shorting the piezo before each open circuit shifts the harvester's effective resonance toward the vibration frequency. A perturb-and-observe search in the logic moves the code toward the highest harvested power, holds it, and searches again from time to time.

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

The analog blocks are hand-written SPICE subcircuits in `ip/`, and the top `ip/ssece.spice` holds instances only. The ZVC/ZCC comparator is also drawn, and every whole-circuit figure below uses its extracted netlist with the other blocks as schematics. The controller `rtl/ssece_ctrl.sv` runs on vcore and is synthesized to kit standard cells.

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| pa, pb | analog | piezo | piezo terminals, shorted by M0 and rectified by the nvc |
| vx | analog | power | bridge end of the off-chip inductor (M1, M1N from vrec, M2 to gnd) |
| lx | analog | power | storage end of the off-chip inductor (M3 to vout, M4 to gnd) |
| vout | supply | storage | storage capacitor, which also supplies the analog blocks (1.6 to 3.3 V) |
| gnd | supply | | ground |
| vcore | supply | core | 1.2 V rail of the host chip for the logic |
| ibias | input | vout | 100 nA reference current, drawn from vout by the host |
| clk | input | vcore | 31.25 kHz counter clock |
| rst_n | input | vcore | reset, active low |
| search_en | input | vcore | 1 runs the search, 0 holds code_in |
| code_in[7:0] | input | vcore | fixed code while search_en is low |
| window_sel[1:0] | input | vcore | search window of 1, 4, 8 or 16 vibration periods (0 to 3), specified at 16 (3) |
| code[7:0] | output | vcore | code in use |

Internal nets between the blocks (vrec, zc, pk, sc_done, in_sc, cmp_en, pd_arm, up and the power-sense controls) are not pins. Each block's ports are on its subcircuit line in `ip/`.

## Operating conditions

| item | value |
|---|---|
| vout | 1.6 to 3.3 V |
| temperature | 0 to 70 C |
| vcore | 1.2 V (1.08 V at the slow corners, 1.32 V at fast) through 10 ohm of grid |
| bias | 100 nA into ibias |
| clock | 31.25 kHz at vcore level through 1 kohm, 20 ns edges |
| harvester (bench model) | Cp 24 nF, k² 21 %, mechanical Q 25, short-circuit resonance 51.0 Hz, open-circuit resonance 56.1 Hz |
| vibration | 52 to 56 Hz, rectified peaks below 3.0 V |
| inductor (bench model) | 220 uH with 4.79 ohm in series (Q 20 at 69.3 kHz) |
| storage (bench model) | 10 uF with 0.1 ohm |

The corners are typ (tt, 2.5 V, 27 C), slow (ss, 1.6 V, 0 C), slow_hot (ss, 1.6 V, 70 C), slow_high (ss, 3.3 V, 0 C) and fast (ff, 3.3 V, 70 C), with worst-case passives at the slow corners and best-case passives at fast.

## Operation

Each half-cycle runs four phases.

| phase | M0 | M1 | M2 | M3 | M4 | ends when |
|---|---|---|---|---|---|---|
| short circuit (SC) | on | off | on | off | on | the counter reaches the code |
| open circuit (OC) | off | off | on | off | on | the peak detector fires |
| extraction (EXT) | off | on | off | off | on | the comparator rises (ZVC) |
| transfer (TR) | off | off | on | on | off | the comparator falls (ZCC) |

- SC starts when TR ends and ends on the rising clock edge number max(code, 1) + 1 after it, so it lasts (code + 1) clocks of 32 us less the phase of the first edge, codes 0 and 1 alike. Code 255 (8.19 ms) still ends before the next peak at 56 Hz. in_sc reaches the counter through a two-flop synchroniser.
- In OC the peak detector arms when vrec rises through 0.4 V and fires at the peak, or at the early-extraction level (3.05 to 3.25 V) when a code step lifts the peak toward the 3.3 V gate rating.
- In EXT the piezo is emptied through the nvc, M1 and M1N into the inductor. At ZVC the blanked comparator output turns M2 on and M1N and M4 off ahead of the phase latch.
- In TR the inductor is emptied into the storage through M3 until the comparator sees the current reach zero.

The search compares settled peaks. In the last OC of a window one sample-hold of the power sense tracks the peak, and in the first clock of the next SC the sense comparator is strobed twice against the other hold, with its inputs swapped between the strobes. Both strobes must agree for the window to count as better. The search starts at code 0 going up with a step of 64. A worse window reverses the direction and halves the step, down to 1, and a move that would cross 0 or 255 reverses, halves and moves inward in the same decision. A window with an interval over 340 clocks between SC entries (a skipped peak) counts as worse. After four reversals at step 1 the code is held for 1024 windows and the search restarts at step 8. The search is specified with 16-period windows (window_sel = 3, 308 ms at 52 Hz), because only settled peaks give the right sign. With 1-period windows it was seen to hold a code far below the optimum.

## Results

The figures below come from the `.ci/run` of revision ec421af on a clean clone (exit 0, make test 212 passed, SIGNOFF OPEN for ssece (32 of 33 spec items; gate_stress fails and is on signoff/pending; both planted faults caught) and SIGNOFF PASS for zc_comparator, 37.3 minutes and 227 CPU-minutes (13,495 s user and 102 s system by /usr/bin/time)), as quoted in the README. Whole-circuit rows come from transistors with schematic blocks and the extracted comparator, comparator rows from the extracted comparator alone, block rows from the block's schematic, and model rows from the model with the parameters that the model bench measured at each corner.

| row | limit | typ | slow | slow_hot | slow_high | fast | source |
|---|---|---|---|---|---|---|---|
| efficiency_typ (%) | >= 75 at typ | 79.2 | | | | | whole circuit, extracted comparator |
| efficiency (%) | >= 70 | 79.2 | 73.2 | 72.5 | 80.5 | 84.2 | whole circuit, extracted comparator |
| zcc_residual (%) | <= 15 | 2.2 | 2.0 | 1.7 | 3.9 | 1.8 | whole circuit, extracted comparator |
| offset_sigma (mV), ZCC mode, 30 samples | <= 4 at slow | | 0.81 | | | | comparator, extracted |
| offset_sigma_zvc (mV), ZVC threshold, 30 samples | <= 4 at slow | | 0.96 | | | | comparator, extracted |
| sequence_typ, sequence (code 0, 64) | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | whole circuit, extracted comparator |
| sc_duration (clocks), code 32, settled start | <= 1 | 0.30 | 0.18 | 0.34 | 0.31 | 0.22 | whole circuit, extracted comparator |
| low_voltage_yield, 30 samples, settled start | 1 at slow | | 1 in 30 of 30 | | | | whole circuit, extracted comparator |
| tracking (case 1, 2) | 1 | 1, 1 | | | | | whole circuit, extracted comparator |
| controller_power (uW) | <= 2 at typ | 1.06 | | | | | transistors (0.86 analog) and synthesized netlist (0.20 logic) |
| calibration_52 (%) | >= 90 | 97.6 | 98.5 | 98.8 | 97.6 | 98.6 | model |
| calibration_56 (%) | >= 90 | 99.99 | 99.96 | 99.99 | 99.99 | 99.96 | model |
| sece_gain_52 | >= 1.3, stretch | 2.60 | 2.63 | 2.60 | 2.67 | 2.57 | model |
| model_agreement (%) | <= 10 at typ | 2.56 | | | | | model fitted at 2.2 V against the whole circuit at 2.8 V |
| logic_bench (failures) | 0 | 0 | | | | | Icarus, RTL |
| flow_violations, slack_slow, slack_fast | 0, >= 0 ns, >= 0 ns | 0, 0.252 ns, 0.092 ns | | | | | OpenROAD flow, 5 % derate |

Rows of the project's own configuration, from the same run:

| row | limit | typ | slow | slow_hot | slow_high | fast | source |
|---|---|---|---|---|---|---|---|
| gate_stress (V) | <= 3.3 | 3.20 | 3.25 | 3.21 | 4.01 | 3.59 | switching bench, every sg13_hv device |
| zvc_chain (ns) | <= 40 | 29.2 | 25.6 | 28.8 | 32.5 | 29.3 | switching bench |
| startup (forced EXT, forced TR) | 1 | 1, 1 | 1, 1 | | | | sequence bench |
| startup_current (mA) | <= 10 | 0.0004, 0.50 | 0.0005, 0.43 | | | | sequence bench |
| zvc_delay (ns) | <= 20 | 11.2 | 12.4 | 12.5 | 15.2 | 18.2 | comparator, extracted |
| zcc_error (mV) | -2 to 2 | 0.53 | 0.54 | 0.51 | 0.91 | 0.31 | comparator, extracted |
| early_extraction_level (V) | 3.05 to 3.25 | 3.170 | 3.129 | 3.129 | 3.168 | 3.210 | peak detector, schematic |
| early_extraction_level_mismatch (V), 30 samples | 3.05 to 3.25 | | | 3.098 to 3.152 | | | peak detector, schematic |
| pk_delay (ms), 2.9 V and 1.0 V peaks | <= 0.2 | 0.163 | 0.156 | 0.191 | 0.163 | 0.172 | peak detector, schematic |
| pk_hold, pk_reset | 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | peak detector, schematic |
| peak_detector_power (nW) | <= 400 at typ | 351 | | | | | peak detector, schematic |
| reference_startup (ms) | <= 1 | 0.25 | 0.33 | 0.30 | 0.31 | 0.19 | peak detector, schematic |
| hold_droop (mV) | -1 to 1 at fast | | | | | -0.23, -0.35 | power sense, schematic |
| bias_copies (%) | -10 to 10 | 2.5 | 0.5 | 0.8 | 3.8 | 3.9 | bias mirror, schematic |

The drawn comparator passes DRC with zero errors and LVS in its own configuration (signoff/zc_comparator.toml, SIGNOFF PASS in the same `.ci/run`, about 4 minutes of wall time). Substrate ties below and above the device row keep every part of its N+ Activ within 15 um of a tie, inside the kit's 20 um (LU.b, read on the drawn GDS outside the sign-off, whose deck flags only Activ shapes with no tie within 20 um at all). Its ZCC offset (zc high, XROFFSET shorted) and its ZVC threshold (set by the asymmetric load resistors, about -14 mV) are held by separate rows. With ib fed from bias_mirror, as in the top level, 100 samples of the extracted comparator at slow give 1.16 mV (ZCC) and 1.43 mV (ZVC) sigma (`make offset-bias` on revision c09784d, outside the sign-off). The gate stress row is not met, and is described under Known limits. The logic synthesizes to 474 kit cells and draws 0.20 uW at typ by `rtl/logic_power.sh`; through the stock OpenROAD flow it is 623 cells on a 185 um square die, routed with no violation (the chip-level density rules are left to the top, which fills the die).

## Efficiency against peak voltage

We ran the extraction bench at code 64 and 52 Hz with the harvester's drive and start state scaled to each peak, at typ and slow_hot (`make efficiency-sweep`, schematic blocks, extracted comparator). The harvester is linear, so the scaled start is the settled orbit at that peak. The figures are in `doc/efficiency_sweep.csv`, whose first line names the revision. The efficiency is the lower of the two half-cycles.

| peak setting (V) | first peak, typ / slow_hot (V) | efficiency, typ (%) | efficiency, slow_hot (%) | left on Cp, typ / slow_hot (%) | nvc, typ / slow_hot (%) |
|---|---|---|---|---|---|
| 1.0 | 0.996 / 0.994 | 50.2 | 42.9 | 29.4 / 29.2 | 20.4 / 23.4 |
| 1.5 | 1.494 / 1.491 | 68.3 | 61.8 | 12.3 / 12.0 | 14.6 / 16.9 |
| 2.0 | 1.992 / 1.989 | 75.1 | 68.8 | 6.6 / 6.4 | 10.7 / 12.4 |
| 2.5 | 2.490 / 2.486 | 78.2 | 71.7 | 4.0 / 3.9 | 8.3 / 9.7 |
| 2.8 | 2.789 / 2.785 | 79.2 | 72.5 | 3.2 / 3.0 | 7.3 / 8.5 |
| 3.0 | 2.988 / 2.984 | 79.6 | 72.8 | 2.7 / 2.5 | 6.7 / 7.7 |

![Efficiency against peak](efficiency_sweep.png)

All twelve runs completed and printed every figure. They ran on revision 78d0039, which has the same `ip/` as the `.ci/run` above and a later `rtl/ssece_ctrl.sv`, and the 2.8 V points agree with that run (79.2 % and 72.5 %). The sweep took 4,410 user seconds by /usr/bin/time (73.5 CPU-minutes, 27 minutes with three runs at once), and each run took 342 to 496 s by the times of its folder.

The residual on Cp stays near 0.5 V at every peak (0.53 V at 1.0 V and 0.49 V at 2.8 V, typ), so the share it leaves grows as the square of the inverse peak. The nvc's share grows as well, because its gates are driven by the falling piezo voltage. Linear between the points, the efficiency at typ falls below 75 % just under a 2.0 V peak, and at slow_hot it falls below 70 % near 2.2 V. The efficiency rows are defined at 2.8 V, so these lower peaks are characterization only. The inductor current at M3 off stays within 8.4 % of its peak (typ at 1.0 V) over the whole sweep.

## Where the energy goes

The shares below are parts of the piezo energy at the peak, measured on the lower half-cycle by `benches/extraction_losses.py` from the extraction bench's record. The balance closes each column. It holds M3's leakage over the half-cycle, and it goes negative where M3's well diode carries part of the transfer during the dead times, which the efficiency (energy through M3's channel) does not count.

| loss (%) | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|
| charge left on Cp | 3.1 | 3.9 | 3.0 | 4.2 | 2.3 |
| nvc | 7.3 | 7.8 | 8.5 | 7.6 | 6.9 |
| M1, M1N | 0.5, 0.2 | 1.2, 0.5 | 1.3, 0.4 | 0.3, 0.2 | 0.2, 0.2 |
| M4 | 0.7 | 0.8 | 1.1 | 1.1 | 1.8 |
| inductor in EXT, in TR | 5.2, 2.6 | 5.0, 3.7 | 5.1, 3.7 | 5.1, 2.0 | 5.5, 2.1 |
| M2, M3 | 0.8, 0.9 | 1.8, 1.9 | 2.3, 2.2 | 0.5, 1.1 | 0.5, 1.6 |
| balance | -0.5 | 0.1 | 0.0 | -2.5 | -5.4 |

This table is from the `.ci/run` of revision f5bb570 at a 2.8 V peak (the same shares as in the run of c09784d, whose power path is the same). The plot shows the same shares at 2.8 V from the efficiency sweep.

![Loss shares at 2.8 V](loss_shares.png)

The sweep's shares at 2.8 V (revision 78d0039) match the table within 0.1 point at typ and slow_hot. The nvc is the largest loss at both corners, and at slow_hot M2 and M3 take 2.3 % and 2.2 % against 0.8 % and 0.9 % at typ, where the gate drive is the 1.6 V vout at the slow process.

## Search and harvested power (model)

The Python model in `model/` solves the linear harvester phase by phase with the measured block parameters, including early extraction, skipped peaks and the clock quantization of SC. The plots below are made by `make plots` (`doc/plots.py`, about 7 CPU seconds) with `doc/model_parameters_typ.json`, the parameter file that the model bench wrote at typ in the `.ci/run` of a83ab29 (copied from its run folder). Every plot title names its parameter file.

![Harvested power against code, model](model_power_code.png)

With these parameters and the search drive (1.462 V, which settles at 2.8 V at the ideal 52 Hz optimum), the settled power at 52 Hz rises from 2.81 uW at code 0 to 7.50 uW at code 185, 2.7 times plain SECE. At 56 Hz the optimum is code 108 with 6.05 uW against 3.99 uW at code 0. Past the optimum at 56 Hz the settled peak falls steadily until it no longer reaches the 0.4 V arming level and the power goes to zero. From about code 222 on, the settled orbit skips every other lobe and extracts once per period, and near code 213 and 221 the model settles on one orbit or the other. The search judges a window with a skipped peak as worse.

![Calibration from code 0 at 52 Hz, model](model_calibration.png)

From code 0 at 52 Hz with the nominal sense offset, the search is past code 150 within about 70 periods, holds at code 177, and periods 451 to 500 give 97.6 % of the optimum. The calibration rows take the worst of the nominal offset and +-3 sigma at each corner (97.6 to 98.8 % at 52 Hz and 99.96 to 99.99 % at 56 Hz, `.ci/run` of f5bb570).

## Layout

The ZVC/ZCC comparator is the drawn block (`layout/zc_comparator.py`, `make layout-png` for the picture).

![Comparator layout](zc_comparator_layout.png)

## Known limits

The items below are open on signoff/pending.

- Gate stress is above the 3.3 V rating at two corners. At slow_high the middle PMOS of the s1 set gate's stack sees 4.01 V after rst falls at the reset release, and at fast M0 sees 3.59 V with pb below ground and its gate at vout (switching bench, third attempt). The other corners stay at 3.20 to 3.25 V (`.ci/run` of f5bb570).
- The whole `.ci/run` took 227 CPU-minutes (37.3 minutes on 8 cores, revision ec421af), over the 200 that keep CI inside 120 minutes on two cores. On the same kind of machine f5bb570, whose circuit differs only by the comparator's upper substrate tie, took 159 CPU-minutes, and an earlier circuit took 444 CPU-minutes on a machine about half as fast per time point (revision c09784d); the figure follows the machine (README, CPU). The sequence bench takes the largest share, and the switching events set the CPU.
- The SC length follows the phase of the vibration against the clock, so two compared peaks at the same code can follow short circuits that differ by up to one clock. The model gives a decision error of 1.03 to 1.22 % of the divided peak at the 52 Hz optimum, above the 0.5 % static budget. Calibration still reaches 97 % of the optimum, and a prescaler restarted at SC entry is the planned fix.
- The power sense's random offset is 1.36 to 1.73 mV sigma over five seeds (model bench), against a 1.5 mV budget, after its resize from 13 mV (doc/failures.md).
- A step of the vibration frequency from 52 to 56 Hz lands inside the 1024-window hold, so the model takes about 16,500 periods to come back within 90 % of the new optimum.
- M2 and M1N are driven from vout, so R(M2) moves with vout (about 1 ohm at fast and 1.7 ohm at slow), and their gates see vout plus the ZVC undershoot at 3.3 V. The lower fixed gate level is not built.
- M3 turns on after M4's gate is sensed low, not from lx rising.
- Over 30 mismatch samples of the peak detector at slow_hot, 19 to 21 give a pk delay outside 0.2 ms at 1.0 or 2.9 V peaks (peak detector bench, schematic). Auto-zeroing the slope mirror in SC is the planned fix.
- Outside the sign-off (`make crossings` on 8d5ccf8), the whole circuit runs through at the three crossed corners from reset and from the settled start. At ss, 1.6 V and 0 C with best-case passives the settled start's operating point fails and the run begins from ngspice's transient fallback. Every block row met at the three crossed corners, gate stress aside (3.59 V at ff, 3.3 V and 70 C).
- The 30-seed zcc_residual record at slow_high and fast (`make zcc-seeds`) has not been run.
