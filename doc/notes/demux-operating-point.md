# Demux operating point at ss and −40 °C

The first run of the demux bench at the crossing slow_cold_bcs (ss transistors, bcs passives, 1.14 V, −40 °C) stopped before its transient. ngspice found no operating point: dynamic and true gmin stepping and source stepping failed, and it reported the time step too small at the first time point on node ph2. The same deck converged at slow_cold (ss, wcs, 1.14 V, −40 °C) and at every other corner and crossing run.

Copies of the deck run as an operating point alone showed that the demux causes it. Without the demux the point was found. With the phase resistors as plain resistors, or without the slicer clock gates on the phases, it still failed. The flops' internal nodes and the output nodes held by a clock that is low have no path to either rail at DC, and with the low leakage of ss transistors at −40 °C the solver finds no level for them. The circuit itself does not depend on those levels, because every flop sets its nodes within the first clock period.

The bench now sets `.option rshunt=1e12`, which places 1 TΩ from every node to ground. With it the operating point was found at slow_cold_bcs and the bench compared 176 bits without error. At typ every timing figure of the bench was unchanged to 0.1 ps, and the mean power moved from 473.3 to 477.8 µW. The resistors draw about 1 pA a node, so the change most likely comes from the dynamic nodes starting the run in another state. The ring bench met the same failure at ss and −40 °C through the slicers' latches, and starts them by .ic from their reset state (see the note on the ring bench operating point). The demux's flops have no such single state, because each holds what its last clock left, so the demux bench gives every node the weak path instead.
