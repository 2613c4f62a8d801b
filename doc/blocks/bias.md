# Bias

The bias block holds two references, each with its own start-up. A constant-gm core (a beta multiplier with K = 4 and a 2.5 kΩ rppd resistor) sinks 50 µA at iref out of the idac's PMOS diode. A threshold-referenced loop forces the gate-source voltage of a 2 µm / 1 µm NMOS across a 17.4 kΩ rppd resistor and sources four times its 25 µA at ictle into the CTLE's tail diode.

The CTLE's current is a voltage over an rppd resistor, so the drop across the CTLE's rppd loads does not follow the resistor corner, and the fall of the threshold voltage at high temperature offsets the lower supply of the slow corner. The CTLE output common mode then stays between 0.80 and 0.83 V at the three corners, where the constant-gm current alone gave 0.76 to 0.97 V. The idac keeps the constant-gm current, whose corner behaviour the ring's bands were planned around.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ictle | out | sources 100 µA (PMOS drain) into the CTLE's NMOS diode |
| iref | out | sinks 50 µA (NMOS drain) from the idac's PMOS diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Reason |
|---|---|---|
| xm1 | 4 µm / 1 µm | unit of the constant-gm core at 50 µA, long for matching and output resistance |
| xm2 | 16 µm / 1 µm | four units, K = 4 makes gm of xm1 equal to 1 / Rb |
| xrb | rppd 1 µm × 9.5 µm, 2.5 kΩ | sets 50 µA |
| xm3, xm4 | 8 µm / 1 µm PMOS | mirror of the core, long to hold the branches equal over supply |
| xmor | 4 µm / 1 µm | one unit of xm1, the iref output |
| xmv1 | 2 µm / 1 µm | the reference VGS at 25 µA, narrow for strong inversion, where the common mode of the CTLE comes out flattest |
| xmv2 | 8 µm / 0.5 µm | follower that forces VGS of xmv1 across xrv |
| xrv | rppd 0.5 µm × 34 µm, 17.4 kΩ | 25 µA in the loop |
| xmv3, xmv4 | 4 µm / 1 µm PMOS | mirror of the loop |
| xmoc | 16 µm / 1 µm PMOS | four units of xmv3, the ictle output |
| xms1 to xms3, xmvs1 to xmvs3 | 1 µm / 0.5 µm, 0.5 µm / 10 µm, 1 µm / 0.13 µm | start-up. A weak pull-up raises a node that turns on an injector from the PMOS gate into the NMOS gate while the core is off. Once the core runs, its NMOS gate pulls that node low. The pull-up draws under 3 µA. |

Wire loads of 5 fF are placed on the four gate nodes.

## Figures

Operating points and start-up were checked in hand runs of ngspice on the schematic with a 20 µm / 0.5 µm PMOS diode on iref and a 24 µm / 0.5 µm NMOS diode on ictle. Both references start from a supply ramp of 10 ns and of 1 µs at each corner and hold a steady value from 2 µs to the end of the 4 µs run.

| Figure | typ | slow | fast |
|---|---|---|---|
| ictle | 102 µA | 79 µA | 125 µA |
| iref | 53 µA | 54 µA | 52 µA |
| supply power, block alone | 0.30 mW | 0.25 mW | 0.36 mW |

The power row comes from the eye bench (`signoff sim signoff/gauro.toml eye --corner C`) and counts the block's own supply, which includes the 100 µA sourced at ictle but not the 50 µA that iref sinks from the idac's supply.
