# Slicer trim lines driven from outside

The first trim bank was a row of NMOS gates on the xn node whose channels were tied straight to the trim inputs. With the trim bits driven by sg13g2_buf_1 cells, the slicer read 1 only above +7.5 mV at code 32 (typical corner, no mismatch), and with the same inputs tied to ideal levels the threshold was 0.16 mV. The channel charge of the trim gates moves through the driver's output resistance while xn falls, so the bank's effective capacitance, and with it the trim step, depended on the outside driver and differed between the two sides.

The trim lines are now driven by inverters inside the cell, one minimum inverter for every four units, and both sides carry a bank: xn holds the units whose bits are 0 and xp those whose bits are 1, each through the same number of inverters. The threshold at code 32 is now within 1 mV of zero without mismatch.
