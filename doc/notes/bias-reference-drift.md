# Idac reference drift over temperature

With the constant-gm current alone as the idac's reference, the ring at band 8 and code 512 moved +0.30 %/K at typ. The reference now sums a small constant-gm current and a larger VGS/R current, but after three recorded attempts the ring still spreads by more than the 6 % allowed at a fixed range at the slow corner and at two crossings.

## Cause

The ring's own frequency at a fixed current rises with temperature by a different amount at each process corner, and the VGS/R current that has to cancel it falls by a different amount, in the wrong order. On an ideal 104 µA into the ring (band 8, no loads, 5 ns runs from the running pattern), the ring rises 7.3 % from −40 to 105 °C at tt, 10.4 % at ss with wcs passives and 1.14 V, and 2.8 % at ff with bcs passives and 1.26 V. The slope d ln f / d ln I is 0.85 at tt, 0.75 to 0.82 at ss and 0.93 to 0.96 at ff. The reference must therefore fall by about 13 % at ss and by only about 3 % at ff. A VGS/R current falls 5 to 15 points less at ss than at ff, depending on its inversion level, because a higher threshold gives a larger VGS and so a smaller relative slope. The constant-gm current rises 86 % at ss and 97 % at ff. No weighting of the two holds ss and ff both within 6 %.

## Attempts

All three runs are hand runs of ngspice on the schematic, outside the project's benches: the extracted ring (build/extracted/ring_merged.spice) with the idac and bias from their schematics, band 8, code 512, range 4, the deck of `tools/ring_table.py` (`deck(...)` with `loads=False`), 5 ns from the running pattern, frequency over the last 3.5 ns, at the corner's supply. Spread is (largest − smallest) / value at 27 °C over −40, 27 and 105 °C. Attempts 1 and 2 ran with the idac of the working tree of 21 December 2026 (the cascoded version in progress, file checksum 12fcbee5), attempt 3 with that idac and with the idac of commit dae7f3b. The runs were not kept, and no committed target makes them again.

| Attempt | VGS/R device (×2) | Constant-gm share of iref at tt, 27 °C | iref at tt | tt | slow | fast |
|---|---|---|---|---|---|---|
| 1 | 10 µm / 2 µm | about 24 % | 61 µA | 3.2 % | 6.5 % | 9.0 % |
| 2 | 5 µm / 2 µm | about 8 % | 64 µA | 2.4 % | 4.9 % | 6.7 % |
| 3, kept | 4.5 µm / 2 µm | about 7 % | 53 µA | 3.1 % | 7.2 % | 6.005 % |
| 3, idac of dae7f3b | 4.5 µm / 2 µm | about 7 % | 53 µA | 4.1 % | 11.1 % | 5.3 % |

A wider VGS/R device (weaker inversion) lowers the slow corner's spread and raises the fast corner's, because the fast corner's current falls away above 27 °C. Attempt 2 met 6 % at the three corners, but only at 64 µA, where band 8 at range 4 runs 596 MHz at typ. Scaled down to the 53 µA that keeps range 4 near its present frequency, the ring runs at a lower current, where its own rise at ss is larger (11.8 % at 80 µA against 8.4 % at 130 µA), and the slow corner moves above 6 % again. Attempt 3 is kept as the balance between slow and fast at 53 µA. With the idac of dae7f3b the slow corner spreads 11.1 %, because that idac's iout/iref falls from 2.00 to 1.91 at ss and −40 °C, where its stack runs out of headroom.

## Fix

Not fixed. The ring's own temperature slope at ss is the term that no reference current of this form cancels. The range search at slow picks a range above 4 (band 8 runs 449 MHz at range 4), which raises the ring's current and lowers its own rise, so the spread at the range actually kept is expected to be lower than at range 4, but this was not run. At typ the ring bench gives 2.97 % (`signoff sim signoff/gauro.toml ring --corner typ`), within the limit. At the other corners ring_drift_temp is listed with the best figure above until the ring's own slope at ss is reduced or the limit is judged at the range that the search keeps.
