# Idac sweep at ss and −40 °C

With the range trim in the cell, the idac bench stopped at ss with wcs passives, 1.14 V and −40 °C (the crossing slow_cold) because its DC sweep of the steering core ran past its limit of 4 CPU minutes. ngspice fell back to dynamic gmin stepping at every code, about 1 CPU s a code against about 10 ms at the locked corners.

## Cause

The LSB switches were 0.3 µm wide. Their sources sit near the iout voltage, about 0.6 V, and their gates swing to vss, so an LSB switch that turns on is only about 0.1 V above the threshold of an ss device at −40 °C. After each code step Newton's first iterate left such a switch node far from its solution, and the PSP model, loaded through OSDI, has no voltage limiting to bring it back (the note "Divided idac does not converge in a DC sweep" met the same weakness).

The cause was found by elimination on the bench's own sweep deck (`sweep_deck` in `tools/idac_figures.py`) over codes 0 to 40 at range 4, first mismatch sample, schematic. Every code fell back at ss and −40 °C, 10 of 41 at tt and −40 °C, 3 at ss and 27 °C, and none at ff and −40 °C. An ideal reference current in place of the bias block, ideal resistors in place of the rppd level chain, no LSB charge dummies, `itl2` of 400, gmin of 1e-10 or 1e-15, abstol of 1e-10, vntol of 1e-5, reltol of 1e-4, `rshunt` of 1e10 or 1e12, KLU, and gate ramps in quarter-code steps each left 24 to 41 of the 41 points falling back. Switches of 0.6 µm left 18.

## Fix

The LSB output and dump switches are 1.2 µm wide, and the half-width charge dummies beside them 0.6 µm. With them the same deck falls back only at its first point at ranges 4 and 7, and a whole sweep at slow_cold takes about 12 CPU s. The overlap charge that a carry pushes into iout grows with the width, and the glitch figures of the bench grow with it (block document "Idac", section Testbench).
