# Crossed corners

The locked corners pair the slow transistors with the low supply, the hot end and the wcs passives, and the fast transistors with the high supply, the cold end and the bcs passives. The specification allows every mix of process, 1.14 to 1.26 V and −40 to 105 °C, so each block's shortest bench was run once at the mixes that the locked corners do not hold. These runs are outside CI and gate nothing. All figures come from the schematics.

| Crossing | MOS | res, cap, hbt | Supply | Temperature |
|---|---|---|---|---|
| A, slow and cold | ss | wcs | 1.14 V | −40 °C |
| B, fast and hot at low supply | ff | bcs | 1.14 V | 105 °C |
| C1, slow transistors, fast passives | ss | bcs | 1.14 V | 105 °C |
| C1 cold | ss | bcs | 1.14 V | −40 °C |
| C2, fast transistors, slow passives | ff | wcs | 1.26 V | −40 °C |
| C2 hot | ff | wcs | 1.14 V | 105 °C |

A and B were run on the project's configuration with `--at`. The resistor and capacitor corners cannot be set by `--at`, so the C runs used a configuration kept outside signoff/ (CI runs every configuration there). It holds the [library], [spice] and [[bench]] entries of the project's configuration, the rows of the benches run, and the corners ss_bcs and ff_wcs of the table, and signoff was started from the project's root with its path (shown below as crossed.toml). C1 cold and C2 hot were run for the eye, the slicer and the ring, but not for the idac. Every run used one core. The runs were made on 20 December 2026 between 05:32 and 07:10 UTC on the working tree of that time, on top of commit a386701, with the benches, the ring and the idac bench still being changed. The eye and slicer runs used the front-end cells of that commit. The eye bench was changed at 05:36, after the A and B eye runs had started and before the others. The ring and idac runs used cells/ring.sp as changed at 06:09, the ring bench and its table code as of 06:08 and 06:29, and the idac bench as of 06:43.

## Results

CPU is the bench's own cpu_s for each run or sample, or the user time of signoff where the bench failed.

| Crossing | Bench | Figures | Verdict | Command |
|---|---|---|---|---|
| A | eye | 0.828 UI, 645 mV, output common mode 0.83 V, peaking 7.1 dB, 203 CPU s | holds | `signoff sim signoff/gauro.toml eye --corner slow --at temp=-40 -j 1` |
| B | eye | 0.859 UI, 518 mV, 0.73 V, 6.6 dB, 214 CPU s | holds | `signoff sim signoff/gauro.toml eye --corner fast --at vdd=1.14 --at temp=105 -j 1` |
| C1 | eye | 0.844 UI, 505 mV, 0.83 V, 5.8 dB, 193 CPU s | holds | `signoff sim crossed.toml eye --corner ss_bcs -j 1` |
| C1 cold | eye | 0.844 UI, 558 mV, 0.85 V, 6.2 dB, 191 CPU s | holds | `signoff sim crossed.toml eye --corner ss_bcs --at temp=-40 -j 1` |
| C2 | eye | 0.813 UI, 690 mV, 0.84 V, 8.3 dB, 234 CPU s | holds | `signoff sim crossed.toml eye --corner ff_wcs -j 1` |
| C2 hot | eye | 0.828 UI, 584 mV, 0.70 V, 7.6 dB, 200 CPU s | holds | `signoff sim crossed.toml eye --corner ff_wcs --at vdd=1.14 --at temp=105 -j 1` |
| A | slicer | 1.02 and 0.52 mV, trim codes 40 and 30, 51 and 52 CPU s | holds | `signoff sim signoff/gauro.toml slicer --corner slow --at temp=-40 --samples 2 -j 1` |
| B | slicer | 0.48 and 1.01 mV, codes 37 and 32, 56 and 58 CPU s | holds | `signoff sim signoff/gauro.toml slicer --corner fast --at vdd=1.14 --at temp=105 --samples 2 -j 1` |
| C1 | slicer | 2.47 and 0.59 mV, codes 37 and 32, 43 and 42 CPU s | holds | `signoff sim crossed.toml slicer --corner ss_bcs --samples 2 -j 1` |
| C1 cold | slicer | 0.60 and 0.45 mV, codes 40 and 31, 44 and 49 CPU s | holds | `signoff sim crossed.toml slicer --corner ss_bcs --at temp=-40 --samples 2 -j 1` |
| C2 | slicer | 1.84 and 3.16 mV, codes 37 and 30, 73 and 73 CPU s | holds | `signoff sim crossed.toml slicer --corner ff_wcs --samples 2 -j 1` |
| C2 hot | slicer | 1.25 and 3.03 mV, codes 37 and 31, 56 and 49 CPU s | holds | `signoff sim crossed.toml slicer --corner ff_wcs --at vdd=1.14 --at temp=105 --samples 2 -j 1` |
| A | idac | DNL −27.4 and −66.0 LSB (code 896), +5.28 and +2.75 LSB (code 64), 74.7 and 70.8 µA at code 512, 62 and 74 CPU s | misses both rows | `signoff sim signoff/gauro.toml idac --corner slow --at temp=-40 --samples 2 -j 1` |
| B | idac | −40.5 and −60.2 LSB, +0.75 and +0.89 LSB, 166 and 162 µA, 26 and 23 CPU s | misses the lower row | `signoff sim signoff/gauro.toml idac --corner fast --at vdd=1.14 --at temp=105 --samples 2 -j 1` |
| C1 | idac | −27.2 and −47.0 LSB, +1.29 and +0.63 LSB, 135 and 132 µA, 26 and 24 CPU s | misses both rows | `signoff sim crossed.toml idac --corner ss_bcs --samples 2 -j 1` |
| C2 | idac | −58.1 and −97.3 LSB, +2.39 and +1.35 LSB, 95 and 91 µA, 45 and 36 CPU s | misses both rows | `signoff sim crossed.toml idac --corner ff_wcs --samples 2 -j 1` |
| A | ring | no figure, the bench failed (see below). Separate runs give 175 MHz at band 0 and code 0, 250 MHz at band 8 and code 512, 360 MHz at band 15 and code 1023, so no band reaches 450 MHz and the coverage would be 0%. 113 CPU s to the failure, 63 CPU s for the separate runs | misses, bench fails | `signoff sim signoff/gauro.toml ring --corner slow --at temp=-40 -j 1` |
| B | ring | coverage 92.5%, 457.5 to 866.7 MHz, 161 µA at code 512, 632 MHz loaded at band 8, restart_ok 1, 166 CPU s | misses | `signoff sim signoff/gauro.toml ring --corner fast --at vdd=1.14 --at temp=105 -j 1` |
| C1 | ring | coverage 100%, 356.3 to 658.9 MHz, 132 µA, 487 MHz, restart_ok 1, 156 CPU s | holds | `signoff sim crossed.toml ring --corner ss_bcs -j 1` |
| C1 cold | ring | no figure, the bench failed as at A. Separate runs give 235 MHz at band 0 and code 0 and 450.3 MHz at band 15 and code 1023, so the coverage would be 0.3%. 134 CPU s to the failure, 27 CPU s for the separate runs | misses, bench fails | `signoff sim crossed.toml ring --corner ss_bcs --at temp=-40 -j 1` |
| C2 | ring | coverage 10.5%, 219.6 to 460.5 MHz, 89 µA, 317 MHz, restart_ok 0 (the ring does restart, see below), 177 CPU s | misses | `signoff sim crossed.toml ring --corner ff_wcs -j 1` |
| C2 hot | ring | coverage 100%, 352.1 to 726.0 MHz, 131 µA, 504 MHz, restart_ok 1, 189 CPU s | holds | `signoff sim crossed.toml ring --corner ff_wcs --at vdd=1.14 --at temp=105 -j 1` |

The rows are those of the locked limits: eye width at least 0.40 UI and height at least 90 mV, slicer offset after trim at most 12 mV, ring coverage of 450 to 550 MHz 100%, and idac DNL from −0.5 to +1 LSB.

## Front end

The eye keeps at least 0.81 UI and 505 mV at every crossing, and every one of the 128 bits sits on the right side of zero at the eye centre. The smallest height is at C1, where the bcs resistors leave the CTLE 5.8 dB of peaking and −1.1 dB at DC. The CTLE stays biased. Separate operating-point runs of the eye bench's AC deck gave these tail and pair figures:

| Case | Output common mode | Tail current | Tail VDS | Tail VDSAT | Tail to diode ratio |
|---|---|---|---|---|---|
| slow (locked) | 0.80 V | 647 µA | 0.240 V | 0.174 V | 8.2 |
| A | 0.83 V | 600 µA | 0.191 V | 0.116 V | 7.3 |
| C1 cold | 0.85 V | 684 µA | 0.182 V | 0.120 V | 7.3 |
| B | 0.73 V | 952 µA | 0.293 V | 0.187 V | 9.0 |
| C2 hot | 0.70 V | 832 µA | 0.305 V | 0.181 V | 9.1 |

With ss transistors at −40 °C the tails have the least room of any case (0.18 to 0.19 V), and the tail carries 7.3 times the diode current instead of 8.2. With ff transistors at 1.14 V the output common mode falls to 0.70 to 0.73 V, below the 0.80 to 0.83 V of the locked corners. The load drop follows the transistor corner (0.29 to 0.34 V with ss, 0.41 to 0.44 V with ff), and the locked fast corner hides this because it has 1.26 V. Neither case moves a row.

Every slicer sample resolves. With ff transistors every decision of the level search is at a rail when it is read, 0.95 ns after the clock. With ss transistors (A, C1, C1 cold) q is within 12% of a rail once the CTLE output is more than 0.45 mV from the flip, and lies anywhere between the rails within 0.15 mV of it. That is the metastable band of a search whose last step is 0.2 to 0.3 mV, not a fault. No trim search ended at a rail, and the largest residual, 3.16 mV at C2, is a quarter of the row.

## Clocking

The ring misses its coverage at A, B, C1 cold and C2, and holds it at C1 and C2 hot. The ring's current comes from the idac, whose reference is the constant-gm current of the bias block. At code 512 that current is 40 to 60% higher at 105 °C than at −40 °C, 15 to 30% higher with ff transistors than with ss, and 15 to 30% higher with bcs resistors than with wcs (pairs that differ in one of these, some also in supply). The locked corners pair the hot end with ss and wcs and the cold end with ff and bcs, so the idac gives 112.5 to 113.7 µA into the ring at all three, and band 8 runs at 417 to 424 MHz. At the crossings these effects add, and the same current ranges from 69.5 µA (A) to 161.5 µA (B), with 89 µA at C1 cold and C2 and 131 to 132 µA at C1 and C2 hot. The MIM corner moves the ring the same way at A and C2. The sixteen bands span about a factor of two around 420 MHz (294 to 601 MHz at the locked corners), so the 450 to 550 MHz window falls off the top at −40 °C unless the transistors are ff and the resistors bcs (A reaches 360 MHz at most, C1 cold 450.3 MHz and C2 460.5 MHz), and off the bottom at B (nothing below 457.5 MHz, 92.5%). This is the likely cause. It was not confirmed by a run with a fixed reference current. The currents and band 8 frequencies of the locked corners in this paragraph come from the same separate deck as the A figures below, run at typ, slow and fast at band 8 and code 512, and their band range from the ring's block document.

The ring bench failed at A and at C1 cold before any figure, both times with ss transistors at −40 °C. Its loaded reference run, with the eight slicers and the demux on the phases, could not find its operating point (dynamic and true gmin stepping and source stepping failed, then "timestep too small" at the first time point, naming node xben.net1 in the enable buffer). Copies of the A deck show that the slicers cause it. Without the .ic line the operating point still fails, without the demux it still fails, and without the slicers it converges. The likely cause is the slicers' latch nodes, which have no well-defined DC level with the clocks static, at the low leakage of ss at −40 °C. The slicer's own bench reaches its operating point at A, where its inputs and clocks are driven differently. The unloaded start runs ran at 251 MHz (A) and 328 MHz (C1 cold). The A and C1 cold figures in the table come from copies of the unloaded start deck with the band and code inputs set, run for 15 ns each. The same deck read 416.8 MHz at the locked slow corner and 423.8 MHz at typical, where the ring's block document gives 416.5 MHz loaded and 423.6 to 423.8 MHz in the sweeps. A copy of the bench's restart deck at A, run for 40 ns, shows the ring latched through the kick alone and running at 250 MHz about 6 ns after the kick is released.

At C2 the bench printed restart_ok 0, but the ring restarts. Every phase rises from 22 to 24.5 ns on with a 3.2 ns period, and the check counts rises over the last 6 ns of the run, where ph5 has only one at that period. At B, C1 and C2 hot the restart passes. The slope d ln f / d ln I is 0.85 at B, 0.74 to 0.77 at C1, 0.98 to 1.00 at C2 and 0.91 to 0.92 at C2 hot.

The copied idac missed the DNL rows at every crossing, as it then did at the locked corners. The current falls at the segment boundary at code 896 by 27 to 97 LSB in these samples, the worst being C2 sample 2, and the rise at code 64 reaches 5.28 LSB at A. Its settle_ns reads 6 ns, the length of a hold, at every crossing.

## Divided idac at the crossings

The divided idac replaced the copied cell after the runs above, so its bench was run again at A, B, C1 and C2 with two mismatch samples each (runs idac_A, idac_B, idac_C1 and idac_C2 of 20 December 2026, same commands as in the table with `--out`, crossed.toml rebuilt with the corners ss_bcs and ff_wcs).

| Crossing | DNL min, max (LSB) | Code 512 | Glitch at 511 to 512 | Verdict |
|---|---|---|---|---|
| A | no figure, the DC sweep fell back to gmin stepping at most codes and ran past its 4 CPU minutes | | | bench fails |
| B | −0.82 and +0.98 (codes 993 to 1009) | 160 to 163 µA | 133 to 151 LSB | misses the lower row |
| C1 | −0.17 and +0.22 | 129 to 130 µA | 108 to 121 LSB | holds |
| C2 | −0.14 and +0.19 | 88 to 93 µA | 287 to 320 LSB | holds |

At B the reference current of the hot, fast case with bcs resistors puts 160 µA into the ring at mid-scale, and near the top codes the LSB units run 103 to 118 mV below the model's vdsat, so the last carries lose current. A shares the cold slow case with the ring's failed operating point, and the log of its sweep is full of the rppd bias chain's range warnings. Both follow from the same reference current as the ring's coverage, so they stay listed with it. The settling of a code step misses at every crossing as it does at the locked corners.

## Drawn ring at the crossings

After the ring was drawn and retuned to 20 starving units, the ring bench's bands (`ring_bench.py --bands` on the extracted ring, idac, bias, slicers and demux from their schematics, configuration /work/runs/crossed/ring_crossed.toml) were run at A and B. At B the bands ran from 581.5 to 1025.2 MHz with 158.7 µA into the ring at mid-scale and covered none of 450 to 550 MHz (92.5% with the 16-unit schematic ring). At A the bench stopped in its idac sweep, which ran past its 4 CPU minutes, as the idac bench does there. C1 and C2 were not run again. The quarter more current per stage that the drawn ring's wiring needed moves every band up by the same ratio, so the hot, fast case with bcs resistors, where the bias block's reference is already 45% above typical, is now above the whole range. A reference that follows the ring's own corner rather than the resistor's would be the fix, and it changes the bias block, the idac and every bench, so it is listed and not made.

## Not run

The demux has no short bench. The demux check (`tools/demux_logic_check.py`) simulates 450 ns of the demux with rx_logic in d_cosim, about 19 CPU minutes at the rate of the demux alone, and takes only the three locked corners. The lane takes up to 25 CPU minutes a corner and starts from the model. Neither was run, so the demux has no figure at any crossing. The ring spacing bench, the model and the lane were not run either, and no crossing was run with more than two mismatch samples.

Failed: ring band coverage at A (0%), C1 cold (0.3%), C2 (10.5%) and B (92.5%), the ring bench itself at A and C1 cold (no operating point with the slicers loaded), and idac DNL at A, B, C1 and C2 as at the locked corners with the copied cell. The divided idac holds at C1 and C2, misses the lower row at B and does not finish its sweep at A. The eye and the slicer hold at every crossing, and the demux was not run.
