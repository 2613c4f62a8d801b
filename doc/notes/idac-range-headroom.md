# Idac stack at the top ranges

The range trim asks the idac for 120 to 136 µA at code 1023 at ss with wcs passives, 1.14 V and −40 °C (slow_cold), where the first cut of the trim put segbus about 0.40 V above iout and left the segment sources and their cascodes below vdsat. Cascoding the units for iout/iref made the DNL at the top ranges worse before the bus levels were rebuilt, and the first rebuilt levels then failed at the hot corners once the bias block's reference became flat over corners.

## What was seen

The figures below are the worst DNL in LSB from the bench's own sweep deck (`sweep_deck` in `tools/idac_figures.py`) on the first mismatch sample, schematic, in scratch runs that were not kept. The first four rows ran with the bias block of commit dae7f3b, whose reference is 34 µA at slow_cold and 87 µA at fast_hot. The second table ran with the rebuilt bias block (constant-gm and VGS/R currents summed), whose reference is 45 to 52 µA at every corner, so that the same range carries more current at slow_cold and less at fast_hot. The segment carry at code 896 is the worst step wherever the stack runs short. Figures marked * are the worst of the six samples of the idac bench at that corner (`signoff sim signoff/gauro.toml idac --corner slow`, `signoff sim crossed/gauro.toml idac --corner slow_cold` and `--corner fast_hot`), run on the same cells.

| Cell | slow, R = 5 | slow_cold, R = 6 | slow_cold, R = 7 | fast_hot, R = 0 | fast_hot, R = 1 |
|---|---|---|---|---|---|
| first cut of the trim, LSB switches widened | −0.34 | | | | |
| every unit cascoded on cgate, rppd level chain | −0.69 | −1.38 | −2.73 | | |
| replica-diode levels, drops from one unit's share | −0.25, +0.64 | −0.16 | −0.33 | −0.83 | −0.54 |
| drops from one unit's share and iref/50 | −0.44, +0.62 | −0.15 | −0.28 | −0.13 | −0.10 |

| Cell, rebuilt bias block | slow, R = 3 | slow, R = 5 | slow_cold, R = 5 | slow_cold, R = 6 | fast_hot, R = 3 | fast_hot, R = 4 |
|---|---|---|---|---|---|---|
| drops from one unit's share and iref/50 | −0.48 * | −0.25 * | −0.20 * | −0.33, +0.34 | −0.70 * | −0.55 * |
| drops from iref/15 alone | −0.15 | −0.15 | −0.19, and −0.63 on sample 3 | −0.19 | −0.15 | −0.16 |
| drops from iref/15 alone, 15% shorter rppd (the cell) | −0.32 * | −0.45 * | −0.19 * | −0.12 on sample 2 | −0.41 * | −0.46 * |

## Causes

The rppd chain put fgate 30 mV below a replica of the ring's diode, so segbus sat one finger VSG above iout. That VSG is 0.40 to 0.45 V at ss and −40 °C, about 0.15 V more than the fingers and the LSB units below segbus need, and it took that much from the segment source and cascode above. A longer chain lowers segbus at slow_cold but leaves the LSB units and the finout stage with 0.02 V at typ and hot, because a resistor drop does not follow the threshold.

With every unit cascoded on cgate, the keep of segout ran 60 to 90 mV below vdsat at slow_cold. Segout rises by about 2.6 mV when a segment joins it, and the keep in triode then loses about 49 nA, more than one LSB, at each segment carry. Without a cascode the keep's own channel-length modulation had hidden part of this and of the finger current's dependence on its drain, so the first cut met the row at slow with range 5 by cancellation.

A single 24 µm cascode and two 12 µm units in parallel differ in the PSP model's width binning, and the segment sources ran 46 mV below the offset's at the same gate voltage until the segment cascodes were made of the same 12 µm units.

The drops below fbus and lbus must grow with temperature, because the PSP vdsat of the weakly inverted fingers, LSB units and finout stage does (about 0.09 V at −40 °C, 0.15 V at 105 °C). One unit's share grows with the range instead, and the hot corners keep the lowest ranges. With the first bias block, whose reference doubles from slow_cold to fast_hot, a share of iref made up for it. With the rebuilt bias block that share is nearly the same at every corner, and the fingers and LSB units at fast_hot, range 3, sat 56 to 80 mV below vdsat.

## Fix

fbus and lbus are set by rppd drops above the replica, and diode-connected replicas of a finger, of the sixteen LSB units and of a finout device hang from them at the current density of the devices they bias. Segbus then follows fbus and lsbbus and finout follow lbus at every threshold. The drops carry about iref/15 from a long copy of the switched reference diode, the same at every range, so the lowest ranges, which the hot corners keep, get the same drops as the highest. With the full drops, the segment and keep cascodes of one slow_cold sample at range 5 fell 42 to 56 mV below vdsat (−0.63 LSB at code 896), so the rppd drops were shortened by 15%. Every cascode gate sits on cgate, a narrow PMOS diode on one unit's current, so every unit of the cell sees the same drain voltage. The block document "Idac" gives the bench's figures at six corners.

The drops follow iref and not temperature. A reference that moved far over corners again, or a range kept far from the ones judged, would move the levels with it.
