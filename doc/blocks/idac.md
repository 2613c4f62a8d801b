# Idac

The idac sets the one current that every starving device of the ring mirrors. It is a 10-bit PMOS current-steering DAC on top of a fixed offset current, so that iout spans about ±15% around its mid-scale value and one LSB is about 300 ppm of the mid-scale current.

## Design

A PMOS diode of 25 units takes the 50 µA that the bias block sinks at iref, so one unit (1 µm by 0.5 µm) carries 2 µA. Every current of the cell is a copy of that unit or of one of two derived chains.

| Part | Source | Current | LSB |
|---|---|---|---|
| offset | 44 units at iref | 88 µA | 2816 |
| segments c9..c7 | 7 cells of 2 units, thermometer coded | 4 µA each | 128 each |
| mid bits c6..c4 | 4, 2, 1 mid units (0.5 µA) | 2, 1, 0.5 µA | 64, 32, 16 |
| fine bits c3..c0 | 8, 4, 2, 1 fine units (31.25 nA) | 250 to 31 nA | 8 to 1 |

The mid chain mirrors one segment (4 µA) through an NMOS pair into a PMOS diode of eight mid units. The fine chain mirrors one mid unit (0.5 µA) the same way into a diode of sixteen fine units. Each current cell is steered by a pair of PMOS switches either to iout or to vss, so the cells keep their current and the output moves without a glitch from a cell that restarts.

The top three bits drive seven segments through a thermometer decoder built from transistors inside the cell (NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3 followed by inverters). Segment k is on when the 3-bit value of c9..c7 is at least k, so the segments alone are monotonic by construction.

With the offset of 22 segments the mid-scale code 512 gives 26 segments (104 µA). Code 0 gives 88 µA (−15.4%) and code 1023 gives 120 µA (+15.3%). One LSB is 31.25 nA, 300 ppm of the mid-scale current.

## Ports

| Port | Direction | Function |
|---|---|---|
| c0..c9 | input | DAC code, c9 is the MSB, full-swing CMOS from kit standard cells |
| iout | output | current sourced into the ring's NMOS diode at iin |
| iref | input | PMOS diode, the bias block sinks 50 µA from it |
| vdd, vss | supply | 1.2 V and ground |

## Limits of the design

The offset and the DAC share the one reference, so iout follows the bias block's current over corners and temperature. The compliance of iout is the drain headroom of a 0.5 µm PMOS at 2 µA per unit plus the drop of a steering switch, about 0.3 V below vdd. The ring's diode sits near 0.5 V at the typical corner.

The DAC is not monotonic. A DC sweep of every code (`tools/idac_sweep.py`, schematic, typical) shows the current falling by about 1.26 µA (38 LSB) at each segment boundary, because the mid and fine chains come out 1.25 and 1.68 times their design value (see the note on idac monotonicity). Mismatch has not been simulated. The ring bench measures iout at codes 0, 342, 512, 682 and 1023 in every band and prints the span on both sides of mid-scale.

Supply current is about 180 µA at mid-scale (0.22 mW at 1.2 V) against a budget of 0.6 mW, including the 50 µA reference leg.
