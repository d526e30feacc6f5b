# SSECE harvesting interface

SSECE is a self-tuning piezoelectric harvesting interface for IHP SG13G2. It takes a piezoelectric harvester through shorted synchronous electrical charge extraction twice per vibration period. The piezo is shorted for a time set by an 8-bit code, left open until its rectified voltage peaks, emptied into an off-chip 220 uH inductor, and the inductor is then emptied into the storage capacitor. Shorting the piezo before each open circuit shifts the harvester's effective resonance toward the vibration frequency, and a perturb-and-observe search in the logic moves the code toward the highest harvested power.

```
 piezo pa,pb ──┬──────────── M0 (short) ─────────────┐
               └─ nvc ── vrec ─ M1 ─ vx ─ L 220u ─ lx ─ M3 ── vout (storage)
                   │              M2 to gnd      M4 to gnd
                   │               │ vx
   peak_detector ◄─┤      zc_comparator (ZVC/ZCC) ──► zc
   power_sense   ◄─┘                                   │
        │ up              power_stage: drivers, level shifters, phase latches
        ▼                        ▲ sc_done      │ in_sc
   ssece_ctrl (SystemVerilog, vcore): SC counter, search
   bias_mirror: 100 nA from the bench, scaled copies to every block
```

Every analog block is a hand-written SPICE subcircuit in `ip/` on sg13_hv devices, and the top `ip/ssece.spice` holds instances only. The controller is `rtl/ssece_ctrl.sv`; in the whole-circuit decks it runs in Icarus through ngspice's d_cosim with bridges that have real edges and output resistance (`ip/ssece_logic.spice`).

## Results

Figures come from the schematic (every block is still schematic; the comparator is not drawn yet), simulated with the kit's models by `signoff` at each corner. The typical-corner figures of the sequence, tracking and controller_power rows come from `signoff sim signoff/ssece.toml BENCH --corner typ` on this revision; every other figure comes from the `signoff run` of revision e6ada0f on a clean clone, whose simulations this revision repeats unchanged (three bench fixes since then touch only how figures are recorded and the comparator bench's ramp). A dash means the run stopped with "timestep too small" before it gave a figure, so the row fails there. "Not read" marks sequence figures whose records were lost to a path bug in the run that was read (the simulations themselves completed there); the bug is fixed in this revision. The offset sigma takes 29 samples from that run and sample 4 from a rerun of its deck after the bench's ramp was widened (doc/failures.md).

| row | limit | typ | slow | slow_hot | slow_high | fast |
|---|---|---|---|---|---|---|
| efficiency_typ (%) | >= 75 at typ | 71.3 | | | | |
| efficiency (%) | >= 70 | 71.3 | - | 65.2 | 70.8 | 74.4 |
| zcc_residual (%) | <= 15 | 1.9 | - | 2.3 | 5.0 | 3.0 |
| offset_sigma (mV) | <= 4, 30 samples at slow | | 2.1 | | | |
| sequence_typ | 1 at code 0 and 64 | 1, 1 | | | | |
| sequence | 1 at code 0 and 64 | 1, 1 | -, not read | not read | -, not read | not read |
| sc_duration (clocks) | <= 1 | 0.46 | not read | not read | not read | not read |
| low_voltage_yield | 1 in 30 of 30 samples | | fails: samples 2, 4, 7 and 19 stop | | | |
| tracking | 1 for cases 1 and 2 | 1, 1 (160 and 208) | | | | |
| controller_power (uW) | <= 2 at typ | 0.83 (0.65 analog, 0.18 logic) | | | | |
| calibration_52, calibration_56, sece_gain_52, model_agreement | model rows | not built | | | | |
| logic_bench, flow_violations, slack_slow, slack_fast | logic rows | not built | | | | |

Other figures of the same runs (schematic): the residual on Cp after an extraction is 1.06 V at typ (0.98 V fast, 1.13 V slow_high), the inductor peaks near 25 mA, the highest vrec is 2.79 V, and the worst gate stress on the piezo-side devices reaches 3.56 V at typ and 3.98 V at slow_high, above the 3.3 V rating. The logic synthesizes to 422 kit cells and draws about 181 nW at typ (`rtl/logic_power.sh`, gate-level activity of code 64 at 52 Hz).

Every row that is not met is on `signoff/pending` with its reason, and `doc/failures.md` keeps the design failures met so far.

## Using it

The tools are the ones on this machine's image (ngspice 45, Icarus 13, Yosys with read_slang, OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`) and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` means signed off; SIGNOFF OPEN means that every failure is on `signoff/pending`.

```
make main      # the whole circuit at the typical corner (extraction bench)
make test      # measurement-code tests and the logic's Icarus tests
```

`make sim BENCH=sequence CORNER=slow` runs one bench at one corner, and `make signoff` runs every check. `make conditions` regenerates `benches/harvester_conditions.inc` (settled harvester states and drive levels) from the model in `model/`.

## Layout of the tree

| folder | contents |
|---|---|
| ip/ | one leaf block a file, the logic bridge and the top |
| rtl/ | the controller, its co-simulation shell and the power estimate |
| benches/ | ngspice decks, bench models, the generated harvester conditions, the measurement scripts |
| model/ | the linear harvester under ideal SSECE switching |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | measurement-code tests and the logic's Icarus benches |
| doc/ | design review table and design failures |
