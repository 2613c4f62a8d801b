# Divided idac does not converge in a DC sweep

A divided idac was drawn with next-unit division at three levels: eight 4 µA segments steered to iout, to a fine bus or to a dump, eight common-gate fingers of 0.5 µA on that bus steered the same way, and sixteen common-gate LSB fingers of 31 nA on the bus of the next finger. Each segment and finger reaches iout and the dump through its own common-gate device at the gate voltage of the level below, so its source stays at the bus voltage whichever way it is steered and only switch nodes move. A replica of the ring's diode with its own keep-alive current held the LSB dump at the ring diode's voltage. Operating points at codes 0, 512 and 1023 at the three corners gave 86 to 88 µA, 103 µA and 118 to 120 µA, with the LSB bus 0.16 to 0.22 V above iout and the segment sources 0.13 V or more from triode at the slow corner.

The DC sweep of every code did not converge. At nearly every code ngspice fell back to gmin stepping, which cost 300 to 600 Newton iterations a code against 12 for the copied cell, so one sweep would take over half an hour. A transient that holds each code for 2 ns converges but costs about 0.55 CPU s a code.

## Cause

The kit's PSP model, loaded through OSDI, has no voltage limiting, so Newton's first step after a code change can throw a weakly inverted node far off, and the return is slow. The failure was traced, by replacing parts with ideal sources, to the LSB fingers steered between two diode-loaded nodes (iout and the dump replica): with either node held by an ideal source, or with the dump switches held on, the sweep converged. Bias nodes, the anchor of the common-gate voltage, floating switch nodes and the MIM decoupling were each ruled out. The cell also has about 450 devices against 130, most of them in the kit-cell decoders, which makes each iteration four times as long.

## Fix

Not found in the time available. The copied cell stays in `cells/idac.sp`, so that the ring table, the model and the lane keep a DC sweep of about 30 CPU s. Directions left to try are an LSB dump held by a low-impedance node other than a diode, a decoder with fewer devices, and a bench that sweeps each level's code in its own short transient.
