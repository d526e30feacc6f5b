## Early-extraction level without a reference (peak_detector)
The first cut took the level from the gate voltage of a long NMOS stack on the capacitive divider, which put it at 2.91 V (fast) to 3.15 V (slow_high) against the 3.05 to 3.25 V window. Cause: the threshold voltage moves with process by far more than its temperature shift could be cancelled. Fixed with a PNP bandgap core (dVbe over rhigh, PNP areas 1:24, zero TC near 1.17 V) and an NMOS-input comparator against the divider tap. The level is now 3.115 V (slow_hot) to 3.185 V (fast) on the schematic, 3.082 to 3.140 V over 30 mismatch samples at slow_hot and 3.153 to 3.212 V over 30 at fast (peak_detector bench).

## pk delay over 0.2 ms at 1.0 V peaks (peak_detector)
With the 50 pF slope capacitor the delay after a 1.0 V peak was 0.21 ms at typ, 0.22 ms at fast and 0.26 ms at slow_hot (peak_detector bench). Cause: x follows the slope current with the time constant Cd/gm of MN1, about 170 us at 10 nA, and that lag is most of the delay whatever the peak. Fixed by halving Cd to 25 pF.

## Slope detector offset under mismatch (peak_detector, open)
Over 30 mismatch samples at slow_hot, 21 have a pk delay outside 0.2 ms at 2.9 V or 1.0 V peaks, from 1.0 ms early to no pk at all before arm falls (peak_detector bench, schematic). The nominal corners all meet 0.2 ms. Cause: the current offset of MP1, MP2, MN1 and MN2 (about 10 % of their 10 nA) is larger than the slope current for a long time after a small peak. Enlarging the four devices to about 5 % matching raised the nominal delay to 0.20 ms at slow_hot and still left a delay sigma of 0.17 ms. The product of the lag and the offset time does not depend on Cd or the bias, so this needs a different circuit, such as auto-zeroing the y mirror during SC, where vrec is flat.

## Operating point lost with the reference (peak_detector)
With R1 and R2 drawn as single rhigh devices of 2.8 mm and 9.2 mm, the operating point failed in the peak_detector bench at typ: gmin and source stepping both failed, and the transient start then stopped with "timestep too small". Splitting the resistors into segments of about 460 um helped, but the result still depended on the order of the netlist (adding four wire capacitors, which have no effect at DC, broke it again). Fixed with p+/n-well clamp diodes from vref, na and rt to vout, which are reverse biased in operation. Newton now converges directly at every corner, with or without the wire capacitors, and vref moves by 0.2 mV.

## Extra half-cycle at code 0 (peak_detector)
The sequence bench at typ and code 0 gave 14 phase intervals in 20.4 ms (revision 8f76202) instead of 9 or 10, and the shortened bench gives 14 in 15.3 ms. After the first extraction the SC lasts one clock or less (13 us in the shortened run). In the next OC, with the piezo still at 0 V, vrec floats up to 0.34 V, sags to 0.28 V and then follows the piezo. The detector arms at 0.4 V and fires 2.49 ms into the OC with vrec at 0.455 V and still rising at 0.3 V/ms. The 0.46 V extraction and its half-cycle come before the real peak (2.34 V).
- Cause: the extraction drives the slope node x to -0.69 V, and the replica switch restores it only while arm is low, with about 20 nA into the 50 pF slope capacitor. x is still at -0.66 V when OC starts, reaches 0 V only 1.35 ms later and 0.42 V (its bias point is 0.50 V) when pk fires. While x rises it lifts the floating vrec through the slope capacitor, and once armed the detector reads x below its bias point as a falling slope. At code 64 the SC lasts 2 ms and x is settled.
- Not fixed. The detector needs a restore that completes within one clock. The sequence check now prints extracted_peak_min_v, which reads 0.455 V in these runs.

## Peak detector fails to converge on long time steps (peak_detector, power_stage)
Whole-circuit runs at typ whose maximum step reached 4 us in OC stopped with "timestep too small" 0.26 to 0.31 ms after OC started (2.389 ms at code 64, 0.294 ms at code 0), in every clock variant tried. The slope comparator nodes y and w swing on nanoamperes there while vrec is near 0 V and the detector is not armed. Newton failed on the long step, and in the failed step the OC latch s0 fell to SC within 6 ns with no input moving, while a decode NOR stack node went to -4 V.
- The PULSE clock hides this, because its breakpoints keep every OC step under about 1 us. With xtrtol=7 the run stopped even with the step held to 2 us, and at code 0 the 2 us limit was not enough either.
- The PULSE clock does not always hide it. The sequence bench at typ with the latches forced into TR stopped the same way 0.26 ms into the first OC (2.341 ms at code 64, 0.299 ms at code 0). Forced into EXT at code 0, the s1 latch rose from 0 to 2.49 V within one 92 ns step at 0.294 ms with pk low, which gave a false EXT, and the run stopped at 0.692 ms. Forced into EXT at code 64, the run went through.
- Not fixed. The bench clock stays a PULSE source until the detector converges on long steps.

## Cheaper bench clock (benches)
Trials on the sequence bench at typ, code 64, 3 ms from reset, against the PULSE clock (4,201 time points, 70 s of CPU, first SC ending at 2.07902 ms):
- A tanh clock with the logic's pin load (240 fF, and also 10 fF) on clk made the step control resolve every edge at about 2 ns. It took 13,430 points and 259 s, and stopped at 2.388 ms.
- The same clock without load and without breakpoints was read by the input bridge only at the next time point, so the first SC ended 6.5 us late.
- Without load and with one PWL breakpoint 15 ns after each edge, the first SC ended within 1 ns of the PULSE run, but every such run with a maximum step of 4 us or more stopped as in the entry above.
- A PULSE source with a zero pulse width, tried as the breakpoint marker, breaks only in its first period in ngspice 45. A PWL with r= breaks every period.

## Approach start lifted the second peak (model)
Taking the settled orbit partway into OC and emptying Cp gave the asked first peak, but the second peak came out 22 % above the settled one (3.41 V at the rated drive, inside the early-extraction window). The first extraction takes less energy, so the mechanical amplitude stays higher. The approach start now also scales the mechanical amplitude so that the second peak equals the settled one.

# Design failures met on the comparator

## Stage 1 out of headroom at 1.6 V (zc_comparator)
The ZVC delay was 33 ns at slow (comparator_timing, schematic). With the pair fully switched, the 35 um load resistors dropped about 0.44 V, so load_gate sat near 1.2 V and both the input pair and the tail source ran in triode at 1.6 V, ss and 0 C. The loads were cut to about 16 kohm (12 um of 1 um rhigh), which gave 17 to 18 ns on the schematic at every corner. They are now drawn 4 um wide and 48 um long for matching (see below).

## Boost detector held by its own cascode (zc_comparator)
The first detector left det high at vx = 1 V, so the boost never turned off. Its cascode had its gate on bias_n, whose current density let it sink only about 0.4 uA against a 1 uA pull-up. The cascode gate is now on bias_p.

## Boost moved the ZCC trip point (zc_comparator)
Doubling the stage-2 tail alone gave a ZCC error of +5 to +10 mV, because stage 3 trips on a ratio of the stage-2 branch current to its own sink. The stage-3 sink is now boosted by the same factor.

## Late bias too slow to settle (zc_comparator)
Once the boost tails hung on bias_late, about 225 um2 of gate was charged through the RC delay from a 200 nA node, and the extracted comparator never fired within the bench at slow. bias_n now runs at 1 uA per um of width, so the mirror gates are five times smaller and charge within the delay.

## Track coupling in the first layout (layout)
The first layout put every NMOS, every resistor and every PMOS in three groups with Metal3 tracks 0.6 um apart. Neighbouring tracks coupled 25 to 30 fF (zc to bias_c, stage2 to stage3), and the extracted ZVC delay was 63 to 1027 ns. The tracks are now 1.5 um apart and the devices are placed in clusters along the signal path, which gives 22.8 to 24.7 ns on the extracted layout over the five corners (comparator_timing) against 20 ns, where the schematic gives 18.0 to 19.1 ns. The row stays unmet until the wiring is shortened further, since each fast net still carries 25 to 45 fF against the 2 to 3 fF once estimated.

## Offset sigma above the design target (zc_comparator)
With the 1 um wide loads and the boosted stage 1, 16 seeded runs of a short ZCC ramp at slow (schematic) gave 5.8 mV sigma, above the 4 mV limit. Splitting the terms showed about 4.5 mV from the 40 um2 input pair and about 3.7 mV from the rhigh loads and XROFFSET. Loads four times wider and longer and an input pair of 80 um2 each bring the same runs to 2.8 mV, and the 30-sample row on the extracted layout reads 2.16 mV. The 1 mV target would take several times that area again, which the ZVC delay cannot afford.

## KLayout script failures returned success (layout)
sys.exit inside `klayout -zz -r` returned 0, so make went on with the previous GDS. The script now leaves through os._exit(1).

## Larger boost breaks the stage-3 ratio at 1.6 V (zc_comparator, trial)
A trial with the stage-1 boost at 16 uA, the stage-2 boost at 40 uA and a 4 uA detector brought the extracted ZVC delay to 17.8 ns (fast) and 19.4 ns (slow_high), but 23.0 ns at slow with a ZCC error of -2.3 mV, because the boosted stage-2 tail and the stage-3 sink lose their ratio in the 1.6 V headroom. The trial was not kept.
