# Idac lost current at every segment boundary

A DC sweep of the idac with the bias block, sourcing into an NMOS diode of eight 1 µm / 0.5 µm units, gave a current that fell by about 1.26 µA (38 LSB) at every segment boundary (127 to 128, 255 to 256, 511 to 512 and so on) at the typical corner. The binary part then came out larger than a segment, because the mid unit was 1.25 times and the fine unit 1.68 times its design value.

The binary currents were copies of copies. The mid chain mirrored one segment through an NMOS pair into a PMOS diode, and the fine chain mirrored one mid unit the same way. Each diode sat at its own gate-source voltage while its outputs sat at the drain voltage set by iout and the steering switch, and the fine chain ran at 31 nA a unit, deep in weak inversion. Channel-length modulation and the weak-inversion slope set the ratio of each mirror, and both move with corner. Resizing the two diodes (ten mid and 22 fine units) brought typical to −0.7 LSB, but left −12 LSB at 127 to 128 at the fast corner and +7 LSB at the slow corner.

The binary part is now a copy of a segment and is divided rather than mirrored. Two reference units feed eight identical split devices, and the last of them feeds sixteen identical fine devices, all on one gate. Devices that share source, gate and length divide their current by their count at any inversion level, so no ratio depends on a threshold or on the slope. The segments take their current through a cascode of the same eight devices, so every 2 µA unit of the reference, the offset, the segments and the binary source sits at one drain voltage. The worst DNL of the full sweep is now within ±0.25 LSB at the three corners with iout at the diode's voltage.

Two residual effects set the remaining sizes. The device that feeds the fine split has its drain at the fine node, about 0.3 V above the drains of the other split devices, and carries 1% to 2% less for it. It is drawn 1% wider (0.505 µm). The fine devices need about 0.1 V of drain-source voltage at 105 °C to stay saturated in weak inversion, so their gate is taken from a second rppd resistor below the cascode gate. That headroom is what limits the compliance of iout at the slow corner.
