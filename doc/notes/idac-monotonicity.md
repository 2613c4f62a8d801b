# Idac loses current at every segment boundary

A DC sweep of the idac with the bias block, sourcing into an NMOS diode of eight 1 µm / 0.5 µm units (the DC sweep now in the idac bench, schematic, typical corner), gave a current that falls by about 1.26 µA (38 LSB) at every segment boundary (127 to 128, 255 to 256, 511 to 512 and so on). The binary part comes out larger than a segment, because the mid unit is 1.25 times and the fine unit 1.68 times its design value. The cell in the project still has this fault, and the lane works around it by starting in band 11 near code 445, more than 60 codes from the nearest boundary.

## Cause

The binary currents are copies of copies. The mid chain mirrors one segment through an NMOS pair into a PMOS diode, and the fine chain mirrors one mid unit the same way. Each diode sits at its own gate-source voltage while its outputs sit at the drain voltage set by iout and the steering switch, and the fine chain runs at 31 nA a unit, deep in weak inversion. Channel-length modulation and the weak-inversion slope set the ratio of each mirror, and both move with corner. Resizing the two diodes (ten mid and 22 fine units) brought typical to −0.7 LSB but left −12 LSB at 127 to 128 at the fast corner and +7 LSB at the slow corner.

## Fix tried

A binary part divided from one segment rather than mirrored was designed and swept. Two reference units feed eight identical split devices and the last of them feeds sixteen identical fine devices, all on one gate, and every 2 µA unit gets a cascode so that all sit at one drain voltage. Its full sweep gave DNL within −0.38 to +0.38 LSB at the three corners. It was not taken into the cell, because it costs speed that the loop needs. The units keep only about 0.12 V across them, a code step at the slow corner takes 7.4 to over 10 ns to settle within 1 LSB against one 8 ns update, and iout reaches 1% of its value 37 ns after the supply ramp at typical against the lane's kick release at 26 ns.

The fault stays on the pending list until a monotonic binary part also settles within one update and starts within the kick time.
