## Extra half-cycle at code 0 (peak_detector)
The sequence bench at typ and code 0 (revision 8f76202, start from reset) showed 14 phase intervals in 20.4 ms instead of 9 or 10. The second OC started after a one-clock SC of 17 us. With the piezo still at 0 V, vrec floated up to 0.35 V within 0.7 ms, sagged to 0.27 V and then followed the piezo. The detector armed at 0.4 V and fired 0.14 ms later at 12.34 ms, with vrec at 0.455 V and still rising at 0.3 V/ms. A 0.46 V extraction and a whole extra half-cycle came before the real peak at 19.46 ms (2.35 V).
- Cause: the extraction drives the slope node x to about -0.6 V, and the replica switch restores it only while arm is low, with about 20 nA into the 50 pF slope capacitor. A one-clock SC is far too short for that, so x settles during OC and drags the floating vrec up through the capacitor, and the slope stage reads the slow rise after arming as a peak. At code 64 the SC lasts 2 ms and the effect is absent.
- Not fixed. The detector needs a restore that completes within one clock. The sequence check now prints extracted_peak_min_v, which reads 0.46 V in such a run.

## Peak detector fails to converge on long time steps (peak_detector, power_stage)
Whole-circuit runs at typ whose maximum step reached 4 us in OC stopped with "timestep too small" 0.26 to 0.31 ms after OC started (2.389 ms at code 64, 0.294 ms at code 0), in every clock variant tried. The slope comparator nodes y and w swing on nanoamperes there while vrec is near 0 V and the detector is not armed. Newton failed on the long step, and in the failed step the OC latch s0 fell to SC within 6 ns with no input moving, while a decode NOR stack node went to -4 V.
- The PULSE clock hides this, because its breakpoints keep every OC step under about 1 us. With xtrtol=7 the run stopped even with the step held to 2 us, and at code 0 the 2 us limit was not enough either.
- Not fixed. The bench clock stays a PULSE source until the detector converges on long steps.

## Cheaper bench clock (benches)
Trials on the sequence bench at typ, code 64, 3 ms from reset, against the PULSE clock (4,201 time points, 70 s of CPU, first SC ending at 2.07902 ms):
- A tanh clock with the logic's pin load (240 fF, and also 10 fF) on clk made the step control resolve every edge at about 2 ns. It took 13,430 points and 259 s, and stopped at 2.388 ms.
- The same clock without load and without breakpoints was read by the input bridge only at the next time point, so the first SC ended 6.5 us late.
- Without load and with one PWL breakpoint 15 ns after each edge, the first SC ended within 1 ns of the PULSE run, but every such run with a maximum step of 4 us or more stopped as in the entry above.
- A PULSE source with a zero pulse width, tried as the breakpoint marker, breaks only in its first period in ngspice 45. A PWL with r= breaks every period.

## Approach start lifted the second peak (model)
Taking the settled orbit partway into OC and emptying Cp gave the asked first peak, but the second peak came out 22 % above the settled one (3.41 V at the rated drive, inside the early-extraction window). The first extraction takes less energy, so the mechanical amplitude stays higher. The approach start now also scales the mechanical amplitude so that the second peak equals the settled one.
