# Ring frequency against current

The first ring had starving devices at the rails and stage switches of 2 µm (PMOS) and 1 µm (NMOS) next to the node. Its frequency rose only as the 0.53 to 0.65 power of the idac current in the typical bench (d ln f / d ln I over codes 342 to 682), against the required 0.9 to 1.1. With the current held by an ideal source in a hand run the figure stayed at 0.6, so the loss was in the ring itself.

Hand runs at band 8 (not kept, and not made by any committed target) with the current stepped from 100 to 110 µA showed where it came from. Narrower switches made it worse (0.15 at 0.6/0.3 µm), wider ones better (0.79 at 4/2 µm, 0.90 at 8/4 µm, 0.97 at 16/8 µm with ten starving units). A switch of the old size carried part of its stage current in triode, so that part of every edge was set by the switch and not by the mirrored current. Moving the starving devices next to the node, replica-biasing them, decoupling the bias lines or adding a restoring inverter in each stage did not help (0.60 to 0.80).

The switches are now 16 µm and 8 µm for sixteen starving units (208 µA at mid-scale), and the band unit grew to 1.3 µm square to keep the band spread against the larger switch capacitance. Hand runs with an ideal source gave 0.92 at this ratio, and the ring bench at the typical corner gave 0.945 to 1.001 over the sixteen bands. The price is node capacitance, so the ring draws more current for the same frequency, and the band union is narrower than the 340 to 760 MHz aim.

At the slow corner the slope stays below the range. With the bias leg of 32 units and the larger first buffer inverter the ring bench reads 0.79 to 0.81 over the sixteen bands at the slow corner, 0.90 to 0.91 at typical and 0.97 to 0.99 at fast. Runs of ring, idac and bias without loads at band 8, between codes 342 and 682, gave these slopes.

| Change | slow | typical | fast |
|---|---|---|---|
| none | 0.80 | 0.90 | 0.98 |
| starving units 0.35 µm long | 0.84 | | |
| starving units 0.25 µm long | 0.92 | 1.02 | 1.07 |
| only the PMOS starving units 0.25 µm long | 0.81 | | |
| only the NMOS starving units 0.25 µm long | 0.80 | | |
| stage switches 24 µm and 12 µm | 0.81 | | |
| starving units 0.25 µm long, NMOS diode of six units | 0.76 | | 0.91 |

Starving units 0.25 µm long bring every corner into range, but channel-length modulation lowers the stage current against its diode, and the frequency at band 8 falls by 8% at typical and 14% at fast. The union of the bands would then miss 550 MHz at the fast corner, so the change was not taken. A smaller NMOS diode restores the frequency but raises the current density and lowers the slope again. The slope at slow remains an open item.
