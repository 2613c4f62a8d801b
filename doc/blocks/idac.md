# Idac

The idac sets the one current that every starving device of the ring mirrors. It is a 10-bit PMOS current-steering DAC on top of a fixed offset current, so that iout spans about ±15% around its mid-scale value and one LSB is about 310 ppm of the mid-scale current. A three-bit range code scales the whole DAC, offset included, by about 1.25 a step. The DAC divides rather than copies: each level splits the unit at the code into the units of the next level, so a carry adds whatever is left of that unit, whatever its mismatch, and no code step can be negative.

## Design

### Reference and range trim

The bias block sinks iref from a diode of PMOS units (4 µm by 0.5 µm). Every current of the cell is a copy of one such unit, so the range code R = 4·r2 + 2·r1 + r0 sets the current of the whole cell by the number of units in the diode. Thirteen units are always on, and R switches in the groups of every range above it, so a higher R leaves fewer units to share iref and each unit carries more. R = 4 gives the 25-unit diode of the cell before the trim. The decoder `idac_range` turns r2 r1 r0 into a thermometer rt1 to rt7 (high from range k up) of the smallest kit cells.

| R | Diode units | Groups on (units) | Unit current at iref = 50 µA |
|---|---|---|---|
| 0 | 61 | 3, 4, 5, 6, 8, 10, 12 | 0.82 µA |
| 1 | 49 | 3, 4, 5, 6, 8, 10 | 1.02 µA |
| 2 | 39 | 3, 4, 5, 6, 8 | 1.28 µA |
| 3 | 31 | 3, 4, 5, 6 | 1.61 µA |
| 4 | 25 | 3, 4, 5 | 2.00 µA |
| 5 | 20 | 3, 4 | 2.50 µA |
| 6 | 16 | 3 | 3.13 µA |
| 7 | 13 | none | 3.85 µA |

Each group has its own switch and cascode. The switch sits between the group's units and its cascode, where its source is 0.9 V or more above its gate at every corner, so it drops 4 to 10 mV and the cascode takes the drop out of the units' drain voltage. The ratio of iout between neighbouring ranges at code 512 is the same at every corner to within 0.01, because every unit of the cell is cascoded (below). The first mismatch sample gives these ratios (schematic, sample 1 of `signoff sim signoff/gauro.toml idac --corner typ` and `signoff sim crossed/gauro.toml idac --corner slow_cold` and `--corner fast_hot`).

| Step | 0 to 1 | 1 to 2 | 2 to 3 | 3 to 4 | 4 to 5 | 5 to 6 | 6 to 7 |
|---|---|---|---|---|---|---|---|
| Units | 61/49 = 1.245 | 49/39 = 1.256 | 39/31 = 1.258 | 31/25 = 1.240 | 25/20 = 1.250 | 20/16 = 1.250 | 16/13 = 1.231 |
| typ | 1.242 | 1.254 | 1.254 | 1.240 | 1.247 | 1.254 | 1.233 |
| slow_cold | 1.241 | 1.253 | 1.254 | 1.240 | 1.247 | 1.254 | 1.233 |
| fast_hot | 1.242 | 1.254 | 1.254 | 1.239 | 1.247 | 1.253 | 1.233 |

Over six mismatch samples the smallest and largest neighbour ratios are 1.227 and 1.263 at the six corners run (table below).

### Cascoded units

Every unit of the reference diode, the offset, the keep stages, the replica and the segments sits under a 12 µm by 1 µm PMOS cascode at equal current density, and every cascode gate is cgate. A narrow PMOS diode (2.5 µm by 2 µm) on one unit's current, sunk by an NMOS mirror, puts cgate one VSG of its own below vdd. The units then see 0.13 to 0.22 V of drain voltage over corners and ranges, all of them the same, so iout/iref no longer follows the drain voltage of the reference diode. The cgate diode's own unit is not cascoded, so cgate cannot latch at vdd before the cell starts.

At R = 4 and code 512, on the first mismatch sample, iout/iref is 2.001 at typ, 2.000 at slow, 2.002 at fast, 2.002 at slow_cold, 1.999 at fast_hot and 1.999 at fast_hot_low, 0.17% end to end, against 2.04 at ss to 2.23 at ff that the review of the drawn ring measured on the uncascoded cell. The bench also steps the idac's own supply by ±30 mV at R = 4 and code 512 with the bias block on its own supply, and prints the change of iout/iref. That change is −4 to +3 ppm/mV at typ, slow, fast and slow_cold, and −23 to −20 ppm/mV at the two hot crossings, where the reference diode's cascodes run 26 to 33 mV below vdsat.

### Reference filter

The ring's frequency follows iout, so the noise of every device behind the copies reaches the ring's current. Every copy of the diode therefore takes its gate from irefq, which follows the reference diode's gate iref through 0.5 MΩ of rhigh and 20 pF of MIM to vdd, a low-pass near 16 kHz. Below that the loop's integral path tracks the noise, and above it the VGS/R loop of the bias block and the reference diode no longer reach the ring. Only the long copies that carry the bus drops (xfbref and its range groups, 61 units of 1 µm by 3.5 µm) stay on iref, because their current hardly moves a level and their gates would double the leakage through the resistor. The gate leakage of the copies on irefq drops a static error across the resistor, which the searches take out, and a bypass removes it while it lasts: the current during a bypass stands 0.05 % (ss with bcs passives and −40 °C) to 0.59 % (ff with wcs passives and −40 °C, where rhigh is highest) above the settled one, 0.18 % at typ. A smaller resistor would shrink that error but raise the pole, and the loop's wander with it; a larger capacitor would slow the bypass at ss and −40 °C, where the switch has little gate drive (note "Ring control-current noise"). A 5 pF MIM capacitor on cgate filters the cascode gate's own noise, which reaches every unit through its low drain voltage. A code step moves neither node. The clock path noise bench of the model bench gives the result (see the model bench page).

A range step moves the diode's VSG by about 15 mV, which the filter alone would follow only over tens of µs while the range search counts the ring 128 ns after each write. The detector `idac_settle` therefore bypasses the resistor with a 12 µm PMOS switch after every change of the range code. Each edge of r0, r1 and r2 (and of their complements, for falling edges) reaches a node that a 4 MΩ resistor holds at vss through 1 pF, so the node jumps near vdd and decays over about 4 µs, and an NMOS clamp holds it above about −0.4 V so that an edge soon after the opposite one still clears the threshold. fastb is low while any node is above its gate's threshold, 1.4 to 3.5 µs over the corners and crossings against the 2.2 µs between the search's writes (longest at ff with wcs passives and −40 °C). The switch is turned on within about 20 ns and released over about 1 µs through 1 MΩ and 1.2 pF on its gate, so that its channel charge and the leakage drop across the resistor settle while it still conducts. Where its gate drive is smallest (ss, −40 °C) the switch is off early in that release, and the rest of its gate's swing couples into irefq, so the current falls by up to 0.46 % after the bypass at ss with bcs passives (pending list, crossed_idac_settle). At rest every detector node sits at vss, so the operating point has no state to find and the DC decks converge as before. The decks that drive the core alone tie fastb to vdd, the filter engaged.

### Levels

| Level | Devices | Current at R = 4 | LSB | Steered to |
|---|---|---|---|---|
| offset | 42 units at iref, 12 of them through segout and 12 through finout | about 84 µA | 2700 | iout |
| segments | 8 sources of 2 units, each with a cascode | 4 µA each | 128 | segout below the code, segbus at the code, segdump above |
| fingers | 8 common-gate PMOS on segbus | 0.5 µA each | 16 | finout below the code, lsbbus at the code, findump above |
| LSB units | 16 common-gate PMOS on lsbbus | 31 nA each | 1 | iout below the code, the dump otherwise (unit 15 always) |

With code = 128 s + 16 f + l, segments below s go to iout (through segout) and segment s feeds segbus. Fingers below f go to iout (through finout) and finger f feeds lsbbus, whose sixteen units send l of their shares to iout. At a carry, such as 511 to 512, segment 3 moves from segbus to iout and brings the last finger and the last LSB unit with it, so the step is one LSB plus whatever changes in the current of that one segment. The step is exact only if a unit carries the same current whichever way it is steered, and the design is built around that.

- Each segment source has its cascode on cgate, so the segment gives segbus and segout the same current.
- The fingers are long (8 µm by 2 µm) in a well tied to segbus, and keep their current within about 3% whether they drain into lsbbus or finout.
- The LSB units are wide (5 µm by 0.5 µm) in a well tied to lsbbus, so they work in weak inversion with about 0.1 V across them.

The bus levels follow iout and the PMOS threshold. A replica of one unit of the ring's diode, fed by 6 cascoded units, sits at the iout voltage. Two rppd drops above it set fbus and lbus. A diode-connected replica of one finger hangs from fbus and sets fgate, sixteen LSB units hang from lbus and set lgate, and one finout device hangs from lbus and sets ogate, each at the current density of the devices that it biases. Segbus therefore sits at fbus, and lsbbus and finout at lbus, whatever the threshold. The drops carry about iref/15 from a long copy of the switched reference diode, the same at every range, because the hot corners keep the lowest ranges, where a unit's share is smallest and vdsat is largest. The note "Idac stack at the top ranges" gives the reasons and the figures.

A unit that is switched onto segbus or lsbbus shares the charge of its switch node with that bus, and the bus gives it back only through a few µA. Segments and fingers therefore never meet iout or a dump directly. They reach iout through common-gate PMOS stages whose sources (segout, finout) sit within about 30 mV of their bus, and they are dumped to vss through matching stages (segdump, findump). Each of the four stages carries 12 units of its own, so its level moves by only a few mV with the units it takes, and the output stage and its dump carry equal currents so that their kicks on the shared gate cancel. LSB units dump into a second ring-diode unit kept on by 6 units. Each LSB output switch (1.2 µm) has a half-width PMOS beside it on iout, gated by the complement, that takes back the switch's overlap charge. The switches are that wide because their sources sit only about 0.6 V above their gates, and narrower switches made every code of the DC sweep fall back to gmin stepping at ss and −40 °C (note "Idac sweep at ss and −40 °C").

The decoder is made of the smallest kit standard cells. It gives the core three 3-bit thermometers (segments from c9 to c7, fingers from c6 to c4, LSB pairs from c3 to c1) with their complements, active-low selects of the segment and finger at the code, and the odd LSB steps from c0. The core (`idac_core`, 203 MOSFET instances, 2 rppd and 2 rhigh resistors, 3 MIM capacitors and one kit inverter), the code decoder (`idac_decoder`, 70 kit cells), the range decoder (`idac_range`, 14 kit cells) and the range change detector (`idac_settle`, 6 MOSFETs, 6 rhigh resistors, 6 MIM capacitors and 6 kit cells) are subcircuits of their own in the cell file, and `idac` instantiates the core ahead of the others. The core's ports are the decoders' gate lines, rt1 to rt7, fastb, iout, iref, vdd and vss.

## Ports

| Port | Direction | Function |
|---|---|---|
| c0..c9 | input | DAC code, c9 is the MSB, full-swing CMOS from kit standard cells |
| r0 r1 r2 | input | range code R = 4·r2 + 2·r1 + r0, full-swing CMOS, static while the ring runs |
| iout | output | current sourced into the ring's NMOS diode at iin |
| iref | input | gate of the PMOS reference diode, closed through its cascodes; the bias block sinks its reference current from it |
| vdd, vss | supply | 1.2 V and ground |

## Headroom

At the last point of the whole-cell check, code 1023 of the highest range that the bench judges, the bench prints the smallest |Vds| less the PSP model's |Vdsat| of every level whose devices carry current. The smallest value of each level over six mismatch samples (schematic) is:

| Level (mV) | typ, R = 5 | slow, R = 5 | fast, R = 5 | slow_cold, R = 5 | fast_hot, R = 5 | fast_hot_low, R = 5 | slow_cold_bcs, R = 4 | fast_cold_wcs, R = 6 |
|---|---|---|---|---|---|---|---|---|
| reference | +15 | +4 | +26 | +8 | +21 | +13 | +6 | +25 |
| reference cascode | +124 | +79 | +142 | +254 | −33 | −26 | +254 | +143 |
| offset | +23 | +14 | +32 | +15 | +29 | +22 | +16 | +31 |
| offset cascode | +353 | +212 | +489 | +290 | +425 | +315 | +285 | +495 |
| keep | +22 | +13 | +31 | +13 | +29 | +21 | +14 | +31 |
| keep cascode | +109 | +6 | +205 | −5 | +247 | +139 | −20 | +221 |
| segment | +20 | +11 | +29 | +11 | +27 | +19 | +11 | +28 |
| cascode | +85 | −26 | +189 | −21 | +213 | +106 | −36 | +205 |
| segout stage | +81 | +21 | +138 | +150 | −6 | −8 | +163 | +124 |
| finout stage | −35 | −72 | −1 | +11 | −87 | −87 | +17 | −8 |
| finger | −14 | −53 | +26 | +26 | −63 | −64 | +33 | +18 |
| lsb | −26 | −66 | +11 | +21 | −80 | −80 | +28 | +3 |
| bias | +113 | +89 | +115 | +116 | −7 | −7 | +100 | +106 |

The rows come from the CI run of commit d921253 (typ, slow and fast) and from `make crossed` on the same commit (the crossings, see "Crossed corners"). At slow_cold the highest judged range, 5, carries 125 to 133 µA at code 512 and 1.15 times that at code 1023, about the 1.6 to 1.8 times the nominal current that the range search needs there, and every level keeps its Vds above its Vdsat on every sample except the segment and keep cascodes, which run up to 21 mV below it. At the hot corners the PSP vdsat of the weakly inverted fingers, LSB units and finout stage is 0.13 to 0.16 V, and the stack from iout to vdd cannot hold four such levels at the top judged range, so some sit below it. There the finger carries at range 5 (about 125 µA at code 512, above the roughly 80 µA that the ring needs at fast_hot) reach −0.54 LSB at fast_hot and −0.56 LSB at fast_hot_low on one sample of six each, so idac_dnl_min is missed at those two crossings. Ranges 3 and 4 stay within −0.41 and −0.48 LSB there.

## Limits of the design

The ranges that the bench judges are those whose current at code 512 lies between 65 and 150 µA, at most the four nearest 99 µA. That window holds the current that puts band 8 at mid-scale near its target from fast_hot (about 80 µA) to slow_cold (about 135 µA), each with its neighbours. It stands in for the sequencer's range search on the ring's probes, which the idac bench does not run, and it follows the reference current of the bias block.

The drops that set fbus and lbus carry a share of iref. They hold the levels over the corners of the reference current that the bias block gives now (about 45 to 52 µA). A reference that moved far over corners again would move the levels with it.

A code step does not settle to 1% within 2 ns. The glitch at the mid-scale carry is 1.5 to 2 times that of the cell with 0.3 µm LSB switches, because the wider switches carry more overlap charge. The note "Idac code-step glitch" has the mechanism.

The bench costs 440 to 694 CPU s a corner in the CI run of commit d921253 (table below, with `make -j4 crossed` beside it on the eight-core machine), against a budget of 300 s on a quiet machine. The range deck and the whole cell fall back to gmin stepping at every point, about 10 CPU s each, and each of the four judged ranges adds a sweep of 9 to 15 CPU s.

## Testbench

The idac bench (`benches/idac_bench.py`, command bench `idac` with the idac, bias and ring cells) runs once for each corner and mismatch sample. Mismatch is drawn device by device in the order of a deck, so every deck places the bias block and the ring's diode ahead of the idac and the code buffers after it, and the core gets the same draws in every deck.

1. The steering core at code 512, with the bias block as reference and a copy of the ring's own input diode as load, is swept over the eight ranges. The bench prints iout/iref at every range, the smallest and largest ratio of neighbouring ranges, and the change of iout/iref at R = 4 over ±30 mV of the idac's supply. It judges the ranges whose current lies in the window above.
2. The whole cell, decoders included, runs at codes 0, 511, 512 and 1023 of the highest judged range in one DC sweep at reltol 1e-6. Its decoder outputs must match the core's gate pattern. At code 1023 the bench prints the headroom of every level and the largest drop across a reference group switch. These figures are printed before the sweeps, so a sweep that stops on its CPU limit still leaves them in the log.
3. Every code of the core is swept at DC at each judged range, its gates driven from ideal sources that take their final rail at each code, at reltol 1e-5 with KLU. A point can stop on the previous code's current at the default reltol of 1e-3. DNL is taken against the end-point line, and idac.dnl_min and idac.dnl_max are the worst over the judged ranges. The whole cell must lie within 0.02 LSB of the sweep of its range at the check codes. `sweep_currents(header, netlist, vdd, folder, range_code)` in `tools/idac_figures.py` gives the ring table the same sweep.
4. On the first mismatch sample alone, a transient at the highest judged range steps 447 to 448, 511 to 512 and 512 to 514 and back, each code held 2.25 ns, and prints the settling time to 1% and the glitch of each step, as before. The transient costs about 30 CPU s, and running it on one sample keeps the bench near its budget.

Six mismatch samples at each corner give these figures (schematic, the runs named under Headroom, on the eight-core machine with the other benches of their run beside them). The settling and glitch figures come from the first sample.

| Figure | typ | slow | fast | slow_cold | fast_hot | fast_hot_low | slow_cold_bcs | fast_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| idac.dnl_min (LSB), limit at least −0.5 | −0.19 to −0.12 | −0.45 to −0.12 | −0.20 to −0.12 | −0.21 to −0.12 | −0.54 to −0.15 | −0.56 to −0.16 | −0.25 to −0.12 | −0.20 to −0.12 |
| idac.dnl_max (LSB), limit at most 1 | 0.11 to 0.16 | 0.09 to 0.21 | 0.14 to 0.20 | 0.14 to 0.20 | 0.09 to 0.36 | 0.09 to 0.37 | 0.15 to 0.20 | 0.14 to 0.20 |
| lowest and highest range judged | 2 to 5 | 2 to 5 | 2 to 5 | 2 to 5 | 2 to 5 | 2 to 5 | 1 to 4 | 3 to 6 |
| iout/iref at R = 4, code 512 | 1.988 to 2.001 | 1.992 to 2.002 | 1.979 to 1.995 | 1.984 to 2.001 | 1.987 to 1.996 | 1.986 to 1.996 | 1.987 to 2.003 | 1.971 to 1.990 |
| iout/iref over the supply (ppm/mV) | −2.0 to −1.0 | −4.0 to −2.1 | 0.0 to 0.5 | −1.7 to 3.1 | −21.7 to −19.8 | −22.8 to −20.7 | −1.2 to 20.5 | 0.1 to 0.8 |
| neighbour ratio | 1.227 to 1.263 | 1.227 to 1.262 | 1.226 to 1.264 | 1.225 to 1.263 | 1.227 to 1.262 | 1.227 to 1.261 | 1.224 to 1.262 | 1.226 to 1.264 |
| reference switch drop (mV) | 6.6 to 7.2 | 9.0 to 9.7 | 4.7 to 5.1 | 7.5 to 8.2 | 5.1 to 5.5 | 5.9 to 6.4 | 9.6 to 10.2 | 3.4 to 3.9 |
| whole cell against the core (LSB) | 2e-03 or less | 2e-03 or less | 3e-03 or less | 4e-03 or less | 2e-03 or less | 1e-03 or less | 2e-03 or less | 5e-03 or less |
| supply power at code 512 of the top judged range (mW) | 0.37 to 0.39 | 0.33 to 0.35 | 0.41 to 0.43 | 0.34 to 0.36 | 0.38 to 0.39 | 0.34 to 0.35 | 0.37 to 0.39 | 0.38 to 0.40 |
| glitch, largest step (LSB, sample 1) | 249 | 173 | 339 | 219 | 274 | 230 | 215 | 347 |
| CPU of the sweeps a sample (s) | 33 to 50 | 23 to 34 | 40 to 57 | 43 to 66 | 23 to 33 | 25 to 33 | 39 to 58 | 36 to 53 |
| CPU a sample (s) | 82 to 98 | 61 to 92 | 104 to 133 | 98 to 141 | 62 to 78 | 63 to 85 | 76 to 122 | 101 to 131 |
| CPU a corner, six samples (s) | 531 | 440 | 694 | 698 | 414 | 429 | 574 | 702 |

## Range settling bench

The range settling bench (`benches/idac_settle.py`, command bench `idac_settle` with the idac, bias and ring cells, `tools/range_settle.py`) runs the bias block, the whole idac with its detector and the ring's input diode at range 4 and code 512 without mismatch. The range code's r0 steps up at 0.5 µs and back at 2.7 µs through kit buffers, and the run lasts 8.7 µs (gear, reltol 1e-4). The settled current is that of the operating point, with the filter engaged. The bench prints the mean current over the 256 reference cycles that the search counts 16 cycles after the step back, against the settled current (count_error_pct, row idac_range_settle, at most 0.5 %), the current 1 µs after fastb rises again, ending the bypass (residual_pct, row idac_range_residual, at most 0.25 %), the bypass's length after the step back and the size of the step. It fails when fastb is not high at rest, does not fall at the step, is high 50 ns after the step back or does not rise before the run ends, and when the current at rest or the step lies outside its bounds.

| Figure | typ | slow | fast | slow_cold | fast_hot | fast_hot_low | slow_cold_bcs | fast_cold_wcs |
|---|---|---|---|---|---|---|---|---|
| count_error_pct (at most 0.5) | 0.16 | 0.17 | 0.34 | 0.28 | 0.33 | 0.34 | 0.16 | 0.60, missed |
| residual_pct (at most 0.25) | 0.00 | 0.03 | 0.08 | 0.12 | 0.19 | 0.17 | 0.34, missed | 0.57, missed |
| current 2 µs after the bypass (%) | −0.14 | −0.07 | −0.12 | −0.25 | +0.05 | +0.04 | −0.45 | +0.38 |
| current at the run's end (%, µs after the bypass) | −0.21, 3.7 | −0.13, 3.4 | −0.19, 4.1 | −0.34, 3.6 | −0.00, 4.4 | −0.00, 4.4 | −0.41, 4.5 | +0.31, 2.5 |
| current when the bypass ends (%) | +0.18 | +0.17 | +0.38 | +0.10 | +0.38 | +0.38 | +0.05 | +0.63 |
| bypass after the step back (µs) | 2.28 | 2.55 | 1.86 | 2.42 | 1.64 | 1.58 | 1.46 | 3.51 |
| step (%) | 25.2 | 25.1 | 25.4 | 25.0 | 25.3 | 25.3 | 24.9 | 25.7 |

Schematic; typ, slow and fast from the CI run of commit d921253, the crossings from `make crossed` on the same commit (see "Crossed corners"); the rows without a figure's name are read from the bench's waveform (`idac_settle.txt` in its run folder). After the bypass the current first falls on the charge of the switch's release and then returns with the filter's 10 µs, so at typ, slow, fast, slow_cold and slow_cold_bcs it is still falling when the run ends, 0.13 to 0.41 % low, and its largest departure is not measured; idac_range_residual reads only the instant 1 µs after the bypass (pending list, idac_residual_tail). The crossings' misses stand on the pending list (crossed_idac_settle).

