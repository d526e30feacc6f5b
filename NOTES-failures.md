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
