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

RESULTS_TABLE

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
