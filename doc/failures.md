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
The strobed comparator took 4 to 6 us to decide 1.6 mV because its bias node was charged from 25 nA through large mirror gates. Fixed with shorter mirror gates and a 400 nA tail while strobed (power_sense bench: 0.5 mV decided within 2 us at typ, slow and fast).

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
