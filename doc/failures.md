# Design failures

Each entry gives what failed, the cause and the fix. Figures name the bench and corner that showed them.

## Level shifters inverted (power_stage, first cut)
The core-to-vout shifter took its output from the side that the input pulls low, so sc_done arrived inverted and the phase latches never left SC in the first whole-circuit run. Fixed by taking the output from the other side of the cross-coupled pair.

## Harvester start state lost in the operating point (benches)
With the Cm voltage given as an initial condition, the operating point left Cm at the source's instantaneous value and the first peak came out at 0.93 V instead of 2.8 V. A uic start instead stopped on its first step. Fixed in benches/board.inc: the operating point runs with Cm at the source's value and a series source steps in the difference within 1 us, which moves the 1932 H branch current by nanoamperes.

## M1 and M2 on together at EXT entry (power_stage)
M1 was pulled down as soon as EXT was decoded while M2's gate was still high, so vrec saw M1 and M2 in series to ground, and the transient stopped at the EXT entry. Fixed by letting M1's pull-down start only once M2's gate has been sensed low.

## Floating bias-mirror outputs (zc_comparator, power_sense)
Both blocks cut their ib diode while idle, which left the bias mirror's output drain floating near 0 V with only femtoamperes defining it. Whole-circuit transients stopped with "timestep too small" at unrelated events while this node was present. Fixed by grounding ib through a small NMOS while the block is idle.

## Latches flipping inside one accepted time step (power_stage, power_sense, peak_detector)
The phase latches flipped from TR to SC in one 5 ns step with no input moving, which ended TR at 27 mA and dumped the inductor energy into M2 and M4. The same artefact made the peak detector's first latches flip in about one run in four. Cause: a latch node swings 2.5 V on about 2 fF (5 fC), below ngspice's default chgtol of 10 fC, so the truncation-error check never rejected the step. A chgtol of 1e-16 stopped the flips but made the time step collapse ("cause unrecorded") while the peak detector's nanoampere nodes moved, at the same instant for every other option tried. Fixed in the circuits instead: every static latch node (phase latches, shifter pairs, held latches) carries about 24 fF of MIM, and the decks keep the default chgtol. The peak detector had already been redrawn without latches before the cause was found.

## First peak-detector cut fired at arming (peak_detector)
A floating node inside a gate stack shared its charge with the latch input when arm rose, so pk fired at once. Fixed by placing the input that settles first next to ground in every stack.

## Slow power-sense decisions (power_sense)
The strobed comparator took 4 to 6 us to decide 1.6 mV because its bias node was charged from 25 nA through large mirror gates. Fixed with shorter mirror gates and a 400 nA tail while strobed (power_sense bench: 0.5 mV decided within 2 us at typ, slow and fast). Since the resize for random offset below, 0.5 mV takes about 5 us at slow and 2 mV about 2 us.

## Comparator start-up and ZCC accuracy (zc_comparator)
- A zc pulse at enable at typ and slow, because the second-stage load came on before stage 1 had settled. Fixed with an RC delay on the later stages' bias.
- A 12 mV ZCC error at slow_high with a 15 mV/us ramp, because stage 1 sat at its rail. Fixed by clamping stage 1 with a resistor to its load gate.
- Stage 1's pole near 400 kHz from the Miller capacitance of stage 2. Fixed by taking stage 2's output from the load-gate side.

## Logic tests that missed their own cases (rtl tests)
- A tracking check read case 1 as worse, because a 129-clock SC plus a 300-clock OC gave an interval over 340 clocks. The test now keeps SC entries 300 clocks apart.
- The reset test missed the reset entirely, because rst_n started at 0 and the asynchronous reset saw no edge. rst_n now starts unknown and is then driven low.

## First SC after reset lasted one clock (ssece_ctrl)
The counter took its length from the code register, which resets to 0 and loads code_in one clock later, so the SC that runs when reset ends lasted one clock at every code and the first whole-circuit OC started 2 ms early. Fixed by counting from code_in itself while the search is off. The code output still follows code_in one clock later.

## Whole-circuit transients stopping at the peak detector's trip (peak_detector, power_sense)
Every whole-circuit run stopped with "timestep too small" within microseconds of the peak detector's trip or of pk rising, at typ, whatever the integration method, tolerances, maximum step or shunt conductances. Three causes were found by swapping one block at a time:
- Schmitt stages added behind the detector's current-starved outputs made the step collapse at the trip ("cause unrecorded"). They were removed again.
- A 5 pF slope capacitor gave only about 60 pA of signal 0.1 ms after the peak, so the mirrors tripped on a sliver of current. It is now 50 pF, with x held at a replica of its bias point while arm is low (pk delay 0.19 ms at 2.8 V and 0.21 ms at 1.0 V at typ, peak_detector bench).
- The power-sense held latches took pk as set while track was low, which held the idle latches in the set-and-clear state at every peak. The set is now gated by track.

## Harvester inductor in the circuit matrix (benches)
Runs that had survived every event stopped with "trouble with node xh.ns" (the node between the harvester's source and its 1932 H inductor) as soon as any switching event cut the time step. At a step of 1e-17 s the inductor's companion entry is about 2e20, so the matrix was ill-conditioned and the step could never recover. The mechanical branch is now a loop of its own, tied to the piezo by a voltage and a current source, with Lm made of a gyrator and a 1.932 mF capacitor.

## Sequence record written outside the run folder (sequence bench)
The deck wrote its record to $SIGNOFF_DIR/sequence_record.txt, but ngspice has no such variable, so every parallel run wrote /sequence_record.txt and the error voided the run. The record now goes to the run's own folder by a relative path.

## Comparator offset bench ramp too short (comparator_offset)
One of the 30 mismatch runs at slow had its ZVC threshold at -84.5 mV, below the -80 mV end of the downward ramp, so zc never rose, the ZCC half was never reached and the bench printed its failing value. The ramp now goes to -180 mV. That sample then reads -7.0 mV and sample 1 reads the same -2.92 mV as before.

## Extraction efficiency below the specification (first attempt)
The first whole-circuit cut gives 71.3 % at typ, 74.4 % at fast, 70.8 % at slow_high and 65.2 % at slow_hot (extraction bench, schematic), against 75 % at typ and 70 % elsewhere. About 1.06 V (typ) to 1.13 V (slow_high) stays on Cp once the PMOS nvc pair and M1 stop conducting near the end of the exchange, which alone costs 14 to 16 % of the peak energy. This is recorded as the first attempt at the efficiency rows. The next levers, in order: an NMOS M1 with a bootstrapped gate, wider nvc devices traded against OC leakage, and the ZVC threshold.

## Extraction efficiency below the specification (second attempt)
We added M1N (an NMOS beside M1, gate driven from vout in EXT), doubled the nvc to 12 mm PMOS and 6 mm NMOS per side, doubled M1 to 16 mm and stacked M4 as two 10 mm NMOS. In a short design deck (one extraction at a 2.76 V peak, real blocks and logic, piezo charged by a bench current) the efficiency went from 75.1 % to 78.9 % at typ and from 67.4 % to 72.1 % at slow_hot. The loss shares at slow_hot in that deck are residual 6.2 %, nvc 5.6 %, M1 1.2 %, M1N 0.4 %, M4 1.1 %, inductor 8.9 %, M2 2.3 % and M3 2.2 %. The residual and the nvc together are set by the nvc's gates, which the piezo voltage itself drives, so they stop near 0.68 V.

## M1 fed the piezo's residual into vx during TR (power_stage)
Once M1N turned off at ZVC, vrec rose to the residual on Cp (0.76 V) while g1 stayed near ground, so M1 conducted from vrec into vx, where the comparator reads the inductor current through M2. The one-shot pull-up from vout of the first circuit avoided this but forward-biased the keeper's drain into the vrec well. Fixed by holding vrec at ground through the vrec discharge switch in TR as well as SC (200 um, so the nvc's weak conduction leaves under 20 mV), holding g1 low in SC, EXT and TR, and letting g1 follow vrec in OC through 1 Mohm of rhigh instead of the cross-coupled keeper, whose node was kicked to -0.49 V.

## M1 gate floating in SC (power_stage)
With the keeper alone, g1 and vrec both sat near 0 V in SC with no device conducting, and the first whole-circuit deck with M1N stopped at the end of reset ("trouble with node vrec"). Fixed as above: g1 is driven low in SC.

## Gate stress at vout = 3.3 V (power_stage, first measurement over every device)
The switching bench (every sg13_hv device, internal gate against internal source and drain) gives 3.89 V at slow_high. The worst device is M4's upper half: its gate sits at vout and lx falls onto M4's junction (-0.6 V) when M3 turns off with the ZCC residual still flowing toward the storage. At typ the worst is 3.03 V in a power-sense level shifter. M2 and M1N also see vout plus the ZVC undershoot on vx. Not fixed yet: the upper M4 gate and the M2 and M1N drivers need a level below vout at the 3.3 V corners, or the ZCC must switch off at a slightly reversed current so lx rises to M3's diode instead.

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

## Whole-circuit runs stopping at the peak detector's transitions (peak_detector)
With the power stage of this revision, the extraction bench stopped at typ 0.27 ms into the first OC (the slope stage drifting while vrec sat at 0 V, unarmed) and at slow at the first peak ("trouble with node vx", while the slope stage's fall node switched). With the bandgap detector it stopped at typ when vrec crossed the 0.4 V arm level, while lowv switched (the reported device was a PNP of the reference). Each time a current-starved node swung about 1 V on 2 to 5 fF, below the charge the truncation check looks at. Fixed as in the phase latches: every slow logic node of the detector carries MIM (24 fF, 13 fF on y and w, where 24 fF took the pk delay at slow_hot to 0.209 ms). The extraction bench then ran through at typ (79.0 %) and slow (73.0 %), schematic, bandgap detector.

## Low-voltage yield: mismatch runs stopping at the reference's clamp diode (peak_detector, second attempt)
In the sign-off of this revision, mismatch samples 3, 4, 15, 18, 25, 26 and 28 of the sequence bench at slow stopped with "timestep too small" at their first peak (5.89 ms in sample 3, 6.44 ms in sample 4), naming the p+/n-well clamp diode from vref to vout in the peak detector's reference. The nominal sequence runs pass at every corner. This is the second recorded attempt at the low_voltage_yield row (the first circuit stopped in samples 2, 4, 7 and 19 at node vx). The reference also runs without the clamp diodes when the peak_detector deck allows 500 Newton steps for its operating point, but that version stopped the extraction bench at typ in the third OC in a trial with the first circuit's power stage, so it was not taken into the sign-off run without a full rerun.

## Tracking case read as wrong with the right code (tracking bench)
With this revision, tracking case 1 ended at code 160, the expected move from 128, but printed right_decision = 0. The deck compared the code with the expected level read back from a 160 V bench source by exact equality, and in the whole-circuit matrix that level came back a rounding error away from 160. Fixed by comparing within half a code.

## ZVC to the power switches above 40 ns (power_stage, first attempt)
The switching bench gives 43.7 ns (typ) to 55.6 ns (fast) from vx falling through 0 V to the last of M2 on, M1N off and M4 off, against 40 ns. About 23 ns is the extracted comparator; the rest is the phase latch, the decode and the drivers. Taking one inverter out of the M2 and M1N paths brought the chain at slow from 55.9 ns to 48.0 ns (M2 on from 47 ns to 39.5 ns), which is still 8 ns over. Not fixed: the next step is to drive M2 and the M1N turn-off from zc directly, ahead of the latch, with the latch only confirming the phase.

## Sign-off CPU above 200 CPU-minutes (benches, second attempt)
With the detector's transition loads in place, the tanh clock of the entry above runs through with one PWL breakpoint 15 ns after each rising edge. The logic acts on rising edges only, so the falling edges get none. On the extraction bench at typ (code 64, 29.4 ms, schematic blocks and extracted comparator) it takes 19,239 accepted time points instead of about 45,000, and gives the same efficiency (79.057 %) and a zcc_residual of 3.22 % instead of 3.09 %. The first SC of a 3 ms trial ended 11 ns later than with the PULSE clock. The sequence bench at typ and code 64 took 246 s of wall time with the machine about half loaded (460 to 630 s before), and tracking case 1 about 150 s (600 s), with the same codes and held samples.
- The switching events now set the CPU. Each flip of a phase latch, with its decode and drivers, takes 600 to 1,200 time points of 5 to 20 ps, about 40 for every gate edge at reltol 1e-4. A half-cycle costs about 4,000 such points against 1,800 for the OC between the peaks.
- reltol 1e-3, ngspice's default, halves the event points. Every whole-circuit trial at 1e-3 or 5e-4 stopped with timestep too small, in the first OC (2.33 to 3.37 ms, with the arm-level node above or the slope nodes y and w of the detector swinging on nanoamperes) or at the first peak. The reported device was a clamp diode or a PNP of the reference, but the run also stopped with the reference replaced by a source, so the reference is not the cause. 3e-4 ran through with only 15 % fewer points. The decks stay at 1e-4.
- Not met: the whole sign-off is estimated near 250 CPU-minutes with the new clock, against 200. The next steps are a detector whose slow nodes survive reltol 1e-3, and fewer gate stages between the phase latches and the drivers.

## Low-voltage yield: mismatch runs stopping at the first peak (third attempt)
Samples 3 and 4 of the sequence bench at slow, rebuilt by hand from their seeds with the PULSE clock of the previous revision, stop at exactly the recorded instants (5.885 ms and 6.439 ms, schematic blocks, extracted comparator). With ngspice's debug output both print "non-convergence, node xh.m3 is nan" before the step falls to 1e-17 s. A later run of the same kind (sequence bench at ff, 1.6 V, 70 C) prints these messages ahead of the gmin stepping of the operating point, so they belong to the first Newton attempt at the operating point and do not show what fails at the stop. What fails there is not established. The clamp diode named in the message is a bystander: at the last accepted point vref is 1.154 V and vout 1.600 V, and without the diode sample 3 stops at the same instant naming node xl.nmid.
- The trigger is the detector's trip (fall at 0.54 V and rising) arriving inside a step of 0.4 to 0.6 us, so the next step has to cover quiet, fire, pk and the power stage's EXT entry at once.
- On a short reproduction (sample 3's state loaded a few points before the stop, the harvester replaced by its current), no detector-side change ran through from all four start points: 200 fF or 1 pF on vref, 100 to 200 fF on the reference, slope-stage, quiet, fire or pk nodes, a weaker pk inverter, the restore switch disabled, arm held high. Cutting pk from the power stage ran through. With the detector removed and pk driven by a 100 ns ramp, 9 of 12 reproductions still stopped at EXT entry or at the ZVC, which points at the power stage's switching on a long step. The reproduction is not faithful at long steps (the nominal state also stops in it), so this is not proven.
- Not fixed. The row stays unmet at 23 of 30 samples. The next step is in the power stage's EXT entry: keep the step short when pk rises, inside the circuit.

## Comparator delay above 20 ns on the extracted layout (zc_comparator)
The drawn comparator took 22.8 to 24.7 ns from vx through 0 V to zc at half vout (comparator_timing, extracted, five corners), against 18.0 to 19.1 ns on its schematic. Figures below are extracted, comparator_timing at the five corners.
- Input pair at 40u/2u instead of 20u/4u (same area for the offset, higher gm/Id), stage-1 loads at 20u/1u, stage-2 pair at 20u/1u: 16.7 to 21.2 ns, worst at slow_high. The wiring still added 4 to 5 ns to the stage-2 slew.
- Plus twice the stage-2 and stage-3 boost currents and a placement that keeps the pair, loads, clamp and stage 2 together (stage1 and load_gate spans from 123 um to 45 um): 13.4 to 21.3 ns, worst at fast, where the boost detector only reaches about 1.2 V. Taking the wiring off one group of nets at a time showed stage2 and mirror2 as the largest term (21.3 to 14.5 ns at fast).
- Each gate's Metal2 ran beside the drain terminal, about 4 fF of Miller capacitance on every gain device. With the drains of the fast nets drawn on the far terminal: 11.4 to 17.5 ns, met. Halving the load resistors helped slow and cost fast (20.5 ns), so it was not kept. With the stage-2 pair at 20u/0.5u the comparator gives 12.1 to 17.1 ns (worst at fast), zcc_error 0.28 to 0.91 mV, offset sigma 1.87 mV, and the controller power stays at 1.00 uW.

## Gate stress read from the wrong nodes (gate_stress.py)
The switching bench's post script took each device's gate, source and drain from the OSDI internal node vectors (#gp, #si, #di). In this ngspice build those vectors are not the terminals: on one-transistor decks an NMOS with its drain held at 3.3 V read #di near 0 V, and in the whole circuit M4A's #gp ranged from 1.5 to 5.0 V with its gate tied to vout. Every earlier gate-stress figure (3.89 V at slow_high, 3.81 V at fast, and the power-stage trials below) was therefore a mix of gate, bulk and internal potentials. The script now takes the terminal nets of every sg13_hv device from ngspice's expanded listing (`listing e`, written by the deck) and their voltages from the raw file, and its tests check the pin order against a listing with known nets.

## Gate stress above 3.3 V (second attempt)
Power-stage changes made against the old measure, kept because they shorten the ZVC chain and cost nothing in efficiency: M2 turns on from the blanked zc ahead of the phase latch, M1N and M4 start to turn off from the same signal, M4's last pull-up is 2 um so lx falls over about 12 ns instead of 0.6 ns, and the shifter and power-sense level-shift nodes carry 6 um MIM against input kicks. A 50 kohm gate resistor on M4A let lx pull the gate to 6.6 V and was taken out. No static current was added.
With the terminals read correctly (switching bench, schematic blocks, extracted comparator) the worst |Vgs| or |Vgd| is 3.60 V at typ, 3.20 V at slow, 3.18 V at slow_hot, 4.47 V at slow_high and 4.31 V at fast.
- The worst device at typ, slow_high and fast is the detector's restore switch MRX. In EXT vrec falls by about 3 V in a few us and the 25 pF slope capacitor pulls x to -1.0 to -1.2 V, which also forward-biases MRX's drain junction by 1.0 to 1.2 V, while MRX's gate sits at vout. MN2, MP1 and MPR see the same node (3.7 to 4.0 V at slow_high).
- At 3.3 V the stacked PMOS of the phase-latch NORs (4.0 V), M0 with pb below ground (3.66 V) and several comparator devices (about 3.5 V) also exceed the limit by a few hundred mV of kick on an internal node.
- Not fixed. The next steps are a clamp that holds x near ground while vrec falls (it would also serve the open x restore), and edges slow enough on the latch stacks that their middle nodes stay between the rails. With vout at 3.3 V, any node kicked below ground under a gate at vout exceeds the limit, so every such kick has to go.

## ZVC to the power switches above 40 ns (second attempt, met)
With M2, M1N and M4 driven from the blanked zc ahead of the latch, the power stage's share from zc at half vout to the last gate edge is 3.1 to 9.0 ns. With the faster drawn comparator the switching bench gives 26.4 to 31.6 ns at the five corners, against 40 ns.

## Whole circuit stopping at crossed corners (benches, listed)
`make crossings` runs the shortest bench of every block and of the whole circuit at three crossed corners outside the sign-off: ff at 1.6 V and 70 C with bcs passives, ss at 1.6 V and 0 C with bcs passives, and ff at 3.3 V and 70 C with wcs passives. Every block row met there (comparator delay 11.7 to 14.3 ns and ZCC error 0.10 to 0.81 mV on the extracted layout, early-extraction level 3.163 to 3.175 V, pk delay up to 0.190 ms, hold droop within 0.26 mV, bias copies within 3.9 %). The detector draws 469 nW at ff, 3.3 V and 70 C, which its row, set at typ, does not judge. The whole circuit did not run through everywhere:
- the sequence bench (code 64, from reset) at ff, 1.6 V, 70 C stopped at 2.167 ms, 87 us into the first OC, with timestep too small while the detector's slope node y fell from 0.85 to 0.47 V inside one 7 us step;
- the switching bench at ss, 1.6 V, 0 C with bcs passives stopped at 0.131 ms with timestep too small, naming the same clamp diode (not examined further).
The sequence bench ran through at the other two crossings (phases in order, SC error 0.35 and 0.03 clock), and the switching bench gave a ZVC chain of 26.5 and 30.4 ns and gate stress of 3.22 and 4.36 V there. The first looks like the stops of the low-voltage yield samples, a detector transition arriving inside a long step. They are listed in signoff/pending and not fixed.

## Slope node below ground in EXT, restored too slowly (peak_detector)
In EXT the 25 pF slope capacitor pulled x to -1.0 to -1.2 V, which forward-biased the restore switch's drain junction by up to 1.17 V and put 4.47 V across its oxide at slow_high. The switch then restored x at about 20 nA, so after a one-clock SC the next OC started with x far below its bias (the extra half-cycle at code 0 above).
- A follower now holds x while arm is low. MNG, stacked on the replica MNR, sets a node one gate-source drop above xr without extra current, and MXF (ten times MNG) follows it from vout through the arm switch MXN. It supplies the 30 to 40 uA that the slope capacitor draws while vrec falls and stops a few tens of mV above the bias point, the side that cannot look like a falling slope. The restore switch is gone.
- A PMOS switch on the vout side leaked about 50 pA into x at fast and stretched pk_delay there from 0.172 to 0.191 ms, so the switch sits on the x side.
- With x restored, a switching run at slow_high went into a false EXT as arm rose after a 1 us SC, because above and over were still stale from the extraction. Both are now reset while arm is low: o1 held low, and lowv pulled high through a 40 nA limit (without the limit, vrec's undershoot at ZVC put 3.50 V on XMA).
- Figures (schematic detector, extracted comparator): x stays at or above 0.002 V in the switching bench at every corner, restores to within 3 to 19 mV of its bias 10 us after a 3 V fall, early-extraction level 3.128 to 3.209 V (mismatch 3.111 to 3.149 V at slow_hot), pk_delay up to 0.190 ms, detector power 349 nW at typ, and 46 to 181 nA more from vout only while arm is low. At code 0 the smallest extracted peak is now 1.20 V instead of 0.455 V.

## Gate stress above 3.3 V (third attempt)
With the slope clamp, the switching bench gives 3.235 V at typ (M1), 3.202 V at slow and 3.180 V at slow_hot (M1's pull-down), 4.016 V at slow_high and 3.595 V at fast (schematic blocks, extracted comparator, 10 us step limit). At slow_high the worst is the stacked PMOS of the s0 set gate at the first rising edge after reset (31 us), at fast it is M0 with pb below ground while g0 sits at vout. M3's drain junction is forward-biased by 1.18 V at slow and slow_hot between M4 off and M3 on, as planned, and the nvc's NMOS by about 0.5 V. This is the third recorded attempt; the row stays unmet at 4.02 V.
- Read again on revision f5bb570 (switching bench at slow_high, every node saved): the 4.01 V device is XMPB of the s1 set gate (XSET1), at 1.03 us. As rst falls at the reset release, its PMOS at the bottom of the stack pumps the stack's inner node m2 from 0 to -0.71 V through its gate capacitance, and m2 stays there, because the PMOS above it (gate pkb at vout) and the one below it (now with its gate at 0 V and both ends at or below 0 V) are both off. Any such node below ground under a gate at 3.3 V exceeds the rating, so a larger load on m2 would only shrink the excess (not tried). Not fixed.

## Whole-circuit runs stopping early in OC with the 10 us step (benches)
The sign-off run of this revision before the detector clamp, with the new clock and a 10 us step limit, stopped the sequence bench at fast (code 64 at 8.94 ms, and the default code 32 at 1.16 ms, 100 to 250 us into an OC) and 11 of the 30 mismatch runs at slow, most of them in the first OC or at the first peak. Every other run of that sign-off went through. With the step held to 4 us, the two fast runs and mismatch samples 2, 11, 14, 16 and 21 ran through, while samples 4 and 5 still stopped early in the first OC. The decks now hold the step to 4 us. In the sign-off run (revision 6a465c3) with the 4 us step and the slope clamp every nominal run went through and 5 of the 30 mismatch runs stopped (samples 5, 7, 11, 14 and 19, between 5.1 and 6.1 ms). This limits the exposure, it does not remove the cause: a slow detector transition that the step control does not see, after which Newton fails at every step size.
- On revision e99ead3 (slope clamp, 4 us step) `make crossings` gives: every block row met again at the three crossed corners; the sequence bench runs through at ff, 1.6 V, 70 C (SC error 0.34 clock) and at ff, 3.3 V, 70 C (0.03 clock) but stops at 16.18 ms, near the second peak, at ss, 1.6 V, 0 C with bcs passives (timestep too small); the switching bench runs through at all three (ZVC chain 25.3 to 30.4 ns, gate stress 3.23, 3.25 and 3.59 V).
- On revision 8d5ccf8 (the comparator of c09784d) `make crossings` ran the sequence bench through at all three crossed corners from both starts: from reset, phases in order with an SC error of 0.34, 0.35 and 0.03 clock, and from the settled start 0.05, 0.54 and 0.01 clock (ff at 1.6 V, ss at 1.6 V with bcs passives, ff at 3.3 V). At ss, 1.6 V, 0 C with bcs passives the settled start's operating point still fails (gmin and source stepping) and the run starts from ngspice's transient fallback, after which the phases come in order. Every block row met there except gate_stress at ff, 3.3 V, 70 C (3.59 V, M0, as at fast), and the detector drew 469 nW there, where its row (set at typ) is not judged. In a deck that stops right after that operating point, lengthening the comparator's two 100 um rhigh clamps by 4/3 (their typical resistance) let gmin stepping converge, while the same change on its load resistors, on its delay resistor, on the detector's resistors or on the power stage's did not. Both solutions agree within 0.1 mV on every node, and the comparator is disabled and settled in both, so the clamps only moved the stepping path. In that solution the detector's slope chain sits at its balance point (fall at 0.98 V and quiet low, unarmed at vrec = 0), which is a high-gain operating point. The cause is not established and nothing was changed.
- On revision f5bb570 (4 pF on the detector's NOR output) `make crossings` again ran the sequence bench through at all three crossed corners from both starts (SC error 0.36, 0.37 and 0.03 clock from reset, 0.06, 0.56 and 0.02 from the settled start). The settled start's operating point at ss, 1.6 V, 0 C with bcs passives still fails to the transient fallback, and gate_stress is still 3.59 V at ff, 3.3 V, 70 C. Every other block row held.

## Stand-alone extraction block stopping (model bench)
The model's path parameters were first to come from a block run: the nvc, power stage, comparator, power sense and bias around a 24 nF piezo charged to 2.8 V, with pk from the bench and the latches forced into OC. That run stopped with timestep too small at the start of EXT (node pa, vx or the inductor's middle node, 6 ns after the pk edge) or at the ZCC (node vx or M3's gate) in three of the five corners. A 200 ns pk edge, vrec set at the operating point, step limits of 4, 1, 0.5 and 0.2 us, a 1 or 0.1 ohm series resistance in the piezo and the bench harvester in place of the bare capacitor each moved the stop to another corner or another event, and stopping the run as SC starts did not help. The cause is not established. It is the same class of stop as the low-voltage yield runs: an event entered from a long, quiet step. The model bench now takes the residual, the EXT and TR path resistances, R(M2) and the comparator's delay and offset from the first half-cycle of the whole-circuit extraction deck at the corner, and its block runs are the switch network's leakage, the detector bench and three power-sense decks.

## Power-sense comparator offset far above its budget (model, first attempt)
The model bench's decision ladder (holds preset 0.25 to 32 mV apart, two strobes with the inputs swapped) on the schematic power sense with the kit's mismatch models gave +12, +6, +6, +24 and -12 mV for seeds 1 to 5 at typ, a sigma of 13.0 mV (16.5 mV at slow_hot), against 1.5 mV in the decision budget. The nominal offset is -0.125 mV. Because a split counts as worse, the offset is a dead band, and at +-3 sigma the search from code 0 never gets past its first steps: calibration_52 is 39.4 % at typ (97.6 % at the nominal offset) and calibration_56 73.3 %. With the same parameters the model passes both rows up to a sigma of 5 mV and fails from 7 mV. The comparator's 5/2 um PMOS pair and 2/1 um NMOS mirror loads were never sized for mismatch. The loads sat in weak inversion with a higher gm/I (23.5 /V) than the pair (17.2 /V), so their threshold mismatch counted about 1.4 times at the input.
- First attempt: pair 20u/4u, loads and second-stage device 2u/16u (near strong inversion, gm_n/gm_p about 0.45), and a 2u/8u gate on out_2 to balance the two load gates on out_1. The power_sense bench then missed up_2_below at typ, slow and fast, and the hold droop reached 1.04 mV at typ and 1.27 mV at slow: with the larger gates the floating tail drifted from 1.1 to 0.46 V over the window and pulled both holds through the pair's gate capacitance.
- Second attempt: the tail and out_1 are now held at ground between strobes as out_2 already was, and the balancing gate is 2u/12u. With the decision ladder over 20 seeds the offset sigma is 1.36 mV at typ and 1.17 mV at slow, and 1.73, 1.36 and 1.73 mV over 5 seeds at slow_hot, slow_high and fast (schematic; the ladder's 0.5 to 1 mV steps near those offsets make single values coarse). Every power_sense bench figure held at the five corners (droop -0.35 mV at fast against +-1 mV), the decisions at +-2 mV are unchanged, and the typ tracking bench still turns the right way in both cases. At slow a 0.5 mV difference now resolves about 5 us after the strobe, inside the 32 us strobe.

## Track-line path in the logic flow
With the two-flop synchroniser the track lines follow the raw in_sc through one gate, so a short SC still closes the tracking hold before the SC ends. The first flow run on that logic gave -6398 ns of slack at both corners: the 2 ns bound on paths from in_sc met the 6.4 us output delay of every output. The track lines drive the power sense's hold switches on their level, so they now carry no output delay, and the path from in_sc to them is held to 100 ns (slack 0.252 ns at slow and 0.092 ns at fast, both on hold paths).

## Stops in the detector's antenna clamp diodes
The `.ci/run` of revision a83ab29 (the two-flop synchroniser and the resized power sense) stopped the switching bench at slow at 0.585 ms and mismatch samples 4 and 7 of the sequence bench with timestep too small on the inner node of the kit's antenna diode that clamps the detector's reference node vref to vout (sample 28 stopped on the inductor's middle node). That diode model has a 170 kohm series resistance to an inner node that carries almost no charge, and so did the two clamps beside it. The three clamps are now the drains of off 0.3/10 um PMOS with gate, source and well on vout, the same p+/n-well junction in the transistor model. With them the switching bench runs through at the five corners (zvc_chain 26.4 to 31.9 ns, gate stress 3.20 to 3.24 V at typ, slow and slow_hot), the detector bench gives the same early-extraction level (3.128 to 3.210 V) and the same typ power (349 nW), the reference still starts within 0.33 ms, samples 4 and 7 run through, and sample 28 now stops at 14.98 ms on the bandgap's PNP. The cause of that stop is not established.
- In the `.ci/run` of 2cdff1f, with the PMOS clamps, 7 of the 30 low-voltage yield samples stop (5, 9, 16, 21, 27, 28 and 30, between 1.7 and 15.0 ms), every one with the step at 5e-18 s on the bandgap's PNP (xqa) in the peak detector, where the run before stopped 3 samples, two of them in the antenna diode. The stops have moved from one bandgap device to the next; the bandgap's transient behaviour at 1.6 V and 0 C under mismatch is where the next attempt has to look. The row stays unmet.

## Open-circuit start fired pk at once (sequence and extraction benches)
The first cut of the open-circuit start stepped the piezo voltage in over 4 us and set M1's gate to the piezo voltage by .ic. At the operating point that .ic pulled vrec to 0.6 V through M1's 1 Mohm keeper, above the detector's arm level, while the slope stage had seen no slope and sat undecided, so pk rose 0.6 us into the run and EXT took a 0.6 V peak (sequence bench at typ, code 32, schematic blocks and extracted comparator). With the 4 us step and no .ic the same happened, because vrec passed the arm level before the slope stage had turned. The bench now steps the charge in over 100 us with no .ic on M1's gate. M1's gate follows vrec within about 0.25 V through its keeper at that rate, the slope stage sees vrec rise before the arm level is passed, and pk comes 0.17 ms after the model's peak at typ.

## Sign-off CPU: looser truncation tolerance (third attempt)
The logic's XSPICE bridges make ngspice cut the truncation tolerance to 1 for the whole circuit. With `xtrtol=7` (the usual value) the open-circuit sequence run at typ and code 0 took 2,138 time points to the first SC instead of 3,838, with the same event times within 0.4 us. At code 32 the same setting stopped the run with timestep too small, at 1.099 ms in SC and, rerun with the detector's nodes saved, at 0.775 ms right at the ZVC (vx at 0.05 V and falling at about 2 V/us, the latches still in EXT). The decks keep ngspice's value. The cut in CPU comes from shorter runs instead (the open-circuit starts), and the per-event cost stays where the earlier attempts left it.
- reltol 1e-3 on the same open-circuit sequence deck (code 32) stopped at typ with timestep too small at 0.771 ms, at the EXT entry. At slow it ran to the end in 87 s instead of about 200 s, but the SC never ended: the latches stayed in SC from 0.771 ms to the end of the record at 2.06 ms, against 33 clocks (1.06 ms) at 1e-4. A tolerance that changes what the circuit does is not usable, so the decks stay at 1e-4 (both trials on the detector before the regenerative trip).

## Low-voltage yield: regenerative trip (fourth and fifth attempts)
The NOR and NAND that make pk from above, fall and over were replaced by three half-latches, each a NAND gated by arm (for above) or by armed (for fall and over) with a PMOS that pulls the tripped node to vout until arm falls, so pk snaps within about 30 ns once a half-latch output crosses mid-rail and no current flows between trips. The detector's own rows held at the five corners (pk_delay 0.138 to 0.186 ms, level 3.129 to 3.210 V, 340 nW at typ, reference start-up 0.19 to 0.33 ms, level 3.098 to 3.152 V over 30 samples at slow_hot).
- A trip supply from a 1 pF MIM reservoir, kept full by a 10 nA copy of the bias, stopped the peak_detector bench at typ as w fell at the 2.9 V peak; fed through 1.3 Mohm of rhigh it stopped at the reset when arm fell. The half-latches then ran from vout.
- Fourth attempt (0.5 um holds): from reset, samples 5, 6 and 7 at slow still stopped at the first 1.2 V peak with fall at 0.62 V, rising at 0.33 V/us, and fall_n only 0.4 mV below vout, before any regeneration starts. The typ sequence at code 64 now stopped 0.14 ms after its first peak, which the NOR version passes. From the settled open circuit at 1.2 V, 10 of 30 samples stopped (0.56 to 1.79 ms).
- Fifth attempt: 4 um holds let samples 5 and 6 through but not 7, and 96 fF on fall and fall_n let sample 7 through, but then every run that finished stopped at its first or second peak, the nominal slow runs included.
- Not kept. The stops come before the half-latch moves, where fall crosses the threshold of the first gate it drives, so a latch behind that gate cannot help. The NOR version stays. On the settled start it passes 24 of 30 samples at slow: samples 3, 5, 10, 13, 21 and 29 stop between 0.56 and 1.62 ms (sample 13 rerun with the detector's nodes saved stops at 0.5644 ms with fall at 0.56 V and rising at 0.3 V/us, w falling through 0.2 V, and quiet not yet moved). The row stays unmet on signoff/pending. The next step is the slope stage itself: fall must cross the gate threshold fast, which needs the slope comparator's own output stage to regenerate, not a stage after it.

## Sign-off CPU with the settled starts (fourth attempt)
The yield and SC-length runs now start in the settled open circuit 0.6 ms before a 1.2 V peak and end in the next OC (3.3 ms instead of 15 to 17 ms), the extraction and controller-power runs start 0.6 ms before their first peak (19.8 ms instead of 29.4 ms), and the model bench fits the power path on 0.95 ms instead of 10 ms. A settled run costs about 5,000 time points, of which the first EXT and TR take about 2,100 and the 33 clock edges of the SC about 1,400. The `.ci/run` of 662a02a still took 502 CPU-minutes and 83.2 minutes on 8 cores. The machine of that run is slower per time point: a run from reset at typ and code 64, whose deck did not change, takes the same 15,018 time points and 496 s of CPU with one other run beside it, 33 ms a point against the 20 ms measured on the revision before (the logic shell of the open-circuit start makes no difference, 496 s against 497 s with the plain logic image). The agreement bench also gained a second transistor run. Not met. What is left is the cost per event: fewer gate stages between the phase latches and the drivers, and a slope trip that survives a looser tolerance.

## ZVC threshold spread with the tail current (zc_comparator)
The comparator_offset bench at slow gave a ZVC threshold sigma of 7.30 mV over samples 1 to 30 on the extracted comparator (mean -17.6 mV), against the 4 mV of offset_sigma_zvc, and 4.50 mV on the schematic. Sample 26 tripped at -52.0 mV in ZVC mode and -7.87 mV in ZCC mode.
- Cause, headroom: at 1.6 V the input pair's drain sat only about 0.15 V below the tail at the trip (operating point at vx = -16 mV, ss, 0 C: tail 1.09 V, load_gate 0.94 V). With ib swept on the nominal schematic the threshold read -11.6, -13.5, -16.2, -22.4 and -52.3 mV at 30, 40, 50, 60 and 75 nA, and the ZCC offset -5.5 mV at 75 nA. Above about 1.2 times the nominal tail the pair leaves saturation and both offsets run away, which gives every distribution its long tail.
- Cause, tail spread: the tail reached XMTAIL through 1 um2 mirrors in weak inversion. In sample 26 XMBN has -16.5 mV of threshold shift (read with `show` of every device's delvto in that sample's run), so its tail current was well into the region above. With only the bias chain mismatched, XMBND and XMBN gave 1.58 mV and XMIBD and XMBP 1.02 mV of ZVC sigma (30 samples, schematic, 8 kohm loads).
- Fix: load resistors of 24 um (about 8 kohm) with XROFFSET at 8 um and loads at 20u/2u, so the pair stays saturated up to about 1.6 times the nominal tail at slow and 1.4 times at slow_hot. The tail mirrors run long and near strong inversion (XMIBD 0.5u/2u, XMBP 12u/2u, XMBND and XMBN 2u/4u), and stages 2 and 3 take their bias from a 1u/1u diode of their own (XMBMP, XMBMD), because their 1 um mirrors lost a third of their current from the long diode. XRDELAY is 120 um, since bias_m starts after bias_c.
- Result: 0.96 mV ZVC and 0.81 mV ZCC sigma over 30 samples on the extracted layout (signoff run of signoff/zc_comparator.toml), 1.43 mV and 1.16 mV over 100 samples of the extracted layout with ib from bias_mirror (make offset-bias). In a transient of the comparator alone from en rising (schematic, ib from bias_mirror, typ, slow and fast), the tail current settles within 2 % 1.7 to 2.3 us after en instead of 2.2 to 2.4 us. The extracted ZVC delay at fast is 18.1 ns against 17.1 ns before, because the tail current there is 8 % lower.
- Trials not kept (schematic): loads at 40u/1u (ZVC delay 17.1 ns at slow_high and fast before extraction); tail mirrors at 4u/4u with stages 2 and 3 still on their diode (stage-2 current a third lower); an input pair at 40u/4u (19.8 ns at fast); XMBP at 13u (1.2 ns faster at fast, but the pair leaves saturation at 1.3 times the tail at slow_hot).

## Low-voltage yield: regenerative slope output (sixth attempt)
The landed circuit, rerun at slow over samples 1 to 30 (signoff sim of the sequence bench on revision 8d5ccf8), stops in the same six samples at the same instants as its sign-off run (4, 5, 6, 17, 19 and 23, 0.935 to 1.554 ms). Samples 17 and 4, rerun from their own run folders with every node saved from shortly before the stop, show one event. At the last accepted point fall is at 0.66 V and rising at about 0.35 V/us, w is falling through 0.29 V (0.16 V in sample 4), and quiet is 1 to 2 mV below vout. The step had grown to 0.41 us (0.54 us) over the ramp. The reference, the logic's inputs and the power stage do not move. The message names the reference's PNP QA, or no cause.
- Sixth attempt: fall, above and over each drive a starved inverter (5 nA from ib against a 4u/0.6u NMOS) that turns on a 1u/0.5u PMOS pair pulling the node to vout, enabled by armed_n for fall and by armn for the other two. The detector's rows held at the five corners (pk_delay 0.137 to 0.189 ms, level 3.128 to 3.207 V, 348 nW at typ against 349 nW). Over 30 samples at slow, 5 runs stopped (samples 3, 6, 10, 11 and 28, at 0.49 to 1.66 ms). Sample 3 stops with fall at 0.62 V and the inverter's output half way down (1.14 V), on steps of 30 to 50 ns. At ss and 0 C that inverter flips only near 0.6 V, so the loop starts where the stops are. Another draw stopped at 52 us with above at 0.62 V. Not kept.
- Trials on the stopped samples with unchanged mismatch draws (the trips came at the same instants) did not isolate a cause. With the step held to 50 ns, sample 3 stops at the same instant. Trap integration lets sample 3 through but not sample 17. A 1e-16 C charge tolerance lets both through, and an abstol of 1e-10 neither. Plain junction diodes in place of the reference's three PNPs let 6 of 7 stopped samples through, while sample 4 stops at the same instant and the message names the diode. The PNPs with their series resistances set to zero let 5 of 7 through, and 1 pF on each emitter 3 of 5. The reference's 10 nA junctions have the tightest convergence test in the circuit, which is why the message names them. None of these is a fix, and none was kept.
- Without the logic's co-simulation the traced samples run through. At the stop ngspice spends about 400 Newton iterations on each cut of the step (7,722 transient iterations against 2,547 in the same run ended just before it). With the logic replaced by its static output levels (no XSPICE devices, trtol held at 1), samples 6, 17 and 19 run through the trip to the end, and with a Verilog module of the same ports that holds every output low, samples 17 and 19 recover on the same trajectory with 1 ns steps after the failed one. Small changes that only move the analog solution also flip samples, though. Sample 19 recovers with the code_in5 input tied low or with the output bridges' high level at 0.9 vcore, and with the power stage seeing rst_n through 100 kohm and 0.2 pF (ideal parts, same draws) samples 4, 5 and 17 recover while 6, 19 and 23 do not. Built from kit devices (new mismatch draws), that RC left 8 of the 30 samples stopping. The recovery after the failed step is marginal, so these trials do not isolate a cause, and none was kept.
- The event is the first gate on a nanoampere node (fall, or above in one draw) starting to conduct near 0.62 to 0.66 V at ss and 0 C. A DC sweep of the NOR at that corner switches cleanly at 0.78 V with 0.55 uA of crowbar current. Why Newton fails at every step size there was not established. The row stays unmet at 24 of 30.

## Low-voltage yield: stiff NOR output (seventh attempt, met)
The six stops of the landed circuit were rerun from their run folders (signoff sim of the sequence bench at slow, revision 299f6f2, samples 1 to 30; the same six samples stop at the same instants). Each stop has the same history: fall ramps at about 0.4 V/us, nothing with enough charge for the truncation check moves, the step grows by about 1.4 times per point to 0.4 to 0.56 us, and the next step, in which fall crosses the NOR threshold, fails Newton and every cut after it.
- The message's "cause unrecorded" fits XSPICE's limit on how far an input of a code model may move between iterations (0.1 V by default), which flags non-convergence without naming a device. With that limit lifted (convstep and convabsstep at 1e6), 5 of the 6 traced samples ran through, but over samples 1 to 30 six others stopped (2, 3, 6, 8, 20 and 25), now naming the reference's QA. A 1 kohm and 10 fF filter on the logic's ps_up bridge input let sample 17 through where the same filter on clk, rst_n or in_sc did not, and over samples 1 to 30 it left 9 stopping. Both only move the stops, and neither was kept.
- Sample 6, rerun with a breakpoint every 20 ns or every 2 ns over the 20 us around its trip, runs through. A tighter step on the first try is enough, so what fails is the first long step over the trip, and every cut after it fails too. In ngspice's OSDI load (read in the source, not instrumented) the compact models are evaluated at the last iterate, which after a rejected step is the failed attempt's last iterate, while the built-in devices predict from their history. That is a likely reason why the cuts do not recover, and it is outside the circuit.
- Fix: quiet, the NOR's output, carries 4 pF of MIM instead of 24 fF, and fire_n 1 pF. The NOR pulls quiet down at about 1 uA, so over the failing step quiet moves a few hundred mV instead of rail to rail, and its ramp moves enough charge that the step is short again before fire, pk and the phase latches switch. Over the 30 samples at slow every run completes with its phases in order, and with another draw (`--seed 7`, samples 70001 to 70030) also 30 of 30, against 7 of 30 for the landed circuit on that draw. With only quiet at 1 pF 3 of 30 stopped, and with quiet and fire_n at 1 pF 1 of 30 (2 of 30 on the second draw), so the 4 pF was kept.
- The detector's rows at the five corners (peak_detector bench, schematic): pk_delay 0.140 to 0.191 ms (0.190 ms before, slow_hot), early-extraction level 3.129 to 3.210 V, power 350.7 nW at typ against 349.2 nW.
- Started from reset (signoff sim of the sequence bench at slow with start=0, code 32, samples 1 to 30, revision f5bb570, outside the sign-off), all 30 runs also complete with their phases in order (SC error at most 0.34 clock). In the `.ci/run` of f5bb570 the low-voltage-yield row is met, 30 of 30.

## Comparator layout: N+ Activ beyond 20 um of a substrate tie (zc_comparator)
The drawn comparator had one substrate tie, a strip below the device row, and its widest NMOS pieces reach 20 um up, so the tops of the five 20 um pieces lay up to 22.5 um from it, beyond the kit's 20 um from any part of N+ Activ to a substrate tie (LU.b). The sign-off's KLayout deck flags only an N+ Activ shape with no tie within 20 um at all, so its DRC passed. Fix: a second tie strip along the top of the row, 0.65 um above the n-wells and under the first track, tied to gnd beside the lower tie's via. On the drawn GDS (KLayout region arithmetic, outside the sign-off) no N+ Activ outside the n-wells lies more than 15 um from a tie. The added strip adds 8 fF of extracted wiring capacitance (978 fF in all, 0.24 fF of it on stage1), and the offset rows are unchanged (0.81 and 0.96 mV, signoff run of signoff/zc_comparator.toml). With the two ties joined through the substrate, leaving out the lower tie's Via1 no longer breaks the layout, so the planted layout fault now leaves out the via stack on the delay capacitor's top plate, which LVS catches.

## Layout build failing when two run at once (zc_comparator faults)
In one `.ci/run` the build of the comparator_missing_via copy (`make -B layout`) stopped in the kit's PCell library with "No such file or directory: '/tmp/bondpad_code_pre.py'", so the fault counted as not caught. The library writes each preprocessed PCell module under a fixed name in the temporary folder and deletes it once loaded, and the sign-off builds its two fault copies at once, so one KLayout run can delete the file that the other is about to load. Three copies built at once, eight times over, failed once in 24 builds this way. Fix: mk/layout.mk gives each KLayout run a temporary folder of its own (TMPDIR from mktemp, removed on exit); three copies built at once sixteen times over then gave 48 builds without a failure.
