## Early-extraction level without a reference (peak_detector)
The first cut took the level from the gate voltage of a long NMOS stack on the capacitive divider, which put it at 2.91 V (fast) to 3.15 V (slow_high) against the 3.05 to 3.25 V window. Cause: the threshold voltage moves with process by far more than its temperature shift could be cancelled. Fixed with a PNP bandgap core (dVbe over rhigh, PNP areas 1:24, zero TC near 1.17 V) and an NMOS-input comparator against the divider tap. The level is now 3.115 V (slow_hot) to 3.185 V (fast) on the schematic, 3.082 to 3.140 V over 30 mismatch samples at slow_hot and 3.153 to 3.212 V over 30 at fast (peak_detector bench).

## pk delay over 0.2 ms at 1.0 V peaks (peak_detector)
With the 50 pF slope capacitor the delay after a 1.0 V peak was 0.21 ms at typ, 0.22 ms at fast and 0.26 ms at slow_hot (peak_detector bench). Cause: x follows the slope current with the time constant Cd/gm of MN1, about 170 us at 10 nA, and that lag is most of the delay whatever the peak. Fixed by halving Cd to 25 pF.

## Slope detector offset under mismatch (peak_detector, open)
Over 30 mismatch samples at slow_hot, 21 have a pk delay outside 0.2 ms at 2.9 V or 1.0 V peaks, from 1.0 ms early to no pk at all before arm falls (peak_detector bench, schematic). The nominal corners all meet 0.2 ms. Cause: the current offset of MP1, MP2, MN1 and MN2 (about 10 % of their 10 nA) is larger than the slope current for a long time after a small peak. Enlarging the four devices to about 5 % matching raised the nominal delay to 0.20 ms at slow_hot and still left a delay sigma of 0.17 ms. The product of the lag and the offset time does not depend on Cd or the bias, so this needs a different circuit, such as auto-zeroing the y mirror during SC, where vrec is flat.

## Operating point lost with the reference (peak_detector)
With R1 and R2 drawn as single rhigh devices of 2.8 mm and 9.2 mm, the operating point failed in the peak_detector bench at typ: gmin and source stepping both failed, and the transient start then stopped with "timestep too small". Splitting the resistors into segments of about 460 um helped, but the result still depended on the order of the netlist (adding four wire capacitors, which have no effect at DC, broke it again). Fixed with p+/n-well clamp diodes from vref, na and rt to vout, which are reverse biased in operation. Newton now converges directly at every corner, with or without the wire capacitors, and vref moves by 0.2 mV.
