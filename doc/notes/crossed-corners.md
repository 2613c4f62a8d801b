# Crossed corners

The locked corners pair the slow transistors with the low supply, 105 °C and the wcs passives, and the fast transistors with the high supply, −40 °C and the bcs passives. The specification allows every mix of process, passives, 1.14 to 1.26 V and −40 to 105 °C, so `make crossed` runs the short bench of every block at five crossings that the slice's three corners do not hold. The first two are also corners of the ring's own lock.

| Crossing | MOS | res, cap, hbt | Supply | Temperature |
|---|---|---|---|---|
| slow_cold | ss | wcs | 1.14 V | −40 °C |
| fast_hot | ff | bcs | 1.26 V | 105 °C |
| fast_hot_low | ff | bcs | 1.14 V | 105 °C |
| slow_cold_bcs | ss | bcs | 1.14 V | −40 °C |
| fast_cold_wcs | ff | wcs | 1.26 V | −40 °C |

## Configuration

The corners are in `crossed/corners.toml`. `crossed/gauro.toml` and `crossed/ring.toml` include `signoff/gauro.toml` or `signoff/ring.toml` together with those corners, so every bench entry, cell and row is the project's own and none is copied. signoff merges corners by name, and it accepts slow_cold and fast_hot in `crossed/ring.toml` because they are given exactly as the ring's lock gives them. The configurations sit outside `signoff/`, because CI runs every configuration there.

## Running

`make -j2 crossed` runs, for each crossing in CROSSINGS and each entry CONFIG.BENCH in CROSSED, the command `signoff sim crossed/CONFIG.toml BENCH --corner CROSSING -j 1 --out build/crossed/CROSSING/CONFIG.BENCH`. It keeps signoff's output, the user and system CPU time of the command and its exit code in `build/crossed/CROSSING/CONFIG.BENCH.txt`, and a failed run still leaves that file. `tools/crossed_table.py` then reads every such file and writes `doc/crossed.md`, which names the command, the commit and the time of the run.

| Entry | Bench |
|---|---|
| ring.ring | the ring's bands on the extracted ring, with the idac, bias, slicers and demux from their schematics (`signoff/ring.toml`) |
| gauro.ring | the slice's ring bench, with its drift and supply figures |
| gauro.idac | the idac bench with the mismatch samples of its rows |
| gauro.eye | the CTLE eye |
| gauro.slicer | the slicer at nominal, without mismatch (`--samples 0`) |
| gauro.demux | the demux bench |

A subset is run by setting the variables, for example `make -j2 crossed CROSSED="gauro.eye gauro.slicer"`. Every run of the target empties and rewrites the folders it runs and rewrites the table with only those entries. The target needs the build of `make all` (the extracted ring).

signoff sim writes no report.json (only `signoff run` does, and it runs every corner of a row), so the table is read from what signoff sim prints: one line of figures for each run and one line for each row with its verdict at that crossing. signoff leaves out a row that has mismatch samples when the run has none, so for the slicer the table applies the limit of slicer_offset to the nominal figure and says so. A run that is missing, was cut short, printed no figure or a figure without a number, failed, or exited non-zero for no listed reason shows as "fails". A missed row shows as "misses".

## Results

Every block's short bench was run at all five crossings on commit 8227e4e, by `make -j4 crossed CROSSED="gauro.idac gauro.eye gauro.slicer gauro.demux"` and then `make -j4 crossed CROSSED="ring.ring gauro.ring"`, with the table rewritten over all thirty runs (`doc/crossed.md`, 6129 CPU s with a load average of 4 to 8 on the eight-core machine). The ring is the extracted one in every ring run, and the other blocks are schematics. 23 runs hold and 7 miss a row.

| Bench | Worst figures over the five crossings | Verdict |
|---|---|---|
| ring bands (ring's configuration) | coverage 100 % everywhere, kept range 4 or 5, fastest searchable frequency 693.9 to 758.7 MHz | holds |
| ring (slice) | drift over −40, 27 and 105 °C 4.64 to 10.40 % (worst ff, wcs, 1.26 V), supply 461 to 1308 ppm/mV (worst ss, bcs, 1.14 V) | misses ring_supply at every crossing and ring_drift_temp at three |
| idac | DNL −0.56 to +0.37 LSB over the ranges judged (1 to 6, four at each crossing), one sample of six below −0.5 LSB at range 5 at fast_hot and fast_hot_low | misses idac_dnl_min at those two |
| eye | width 0.8125 UI, height 518.1 mV, CTLE output common mode 0.73 to 0.85 V | holds |
| slicer | residual offset after trim 3.98 mV at nominal | holds |
| demux | no bit error in 176 or 192 bits, input setup at least 390 ps | holds |

The range trim brings band 8 near 500 MHz at every crossing, so the bands now cover 450 to 550 MHz where the constant-gm reference left them at 0 to 92.5 %. The ring's loaded runs find their operating point at ss and −40 °C, with both wcs and bcs passives. What is left follows from the ring's own coefficients on a fixed current, which differ in sign between ss and ff (notes "Idac reference drift over temperature" and "Ring supply sensitivity at a fixed current"), and from the idac's stack at 105 °C (note "Idac stack at the top ranges"). The misses stand in the pending list as crossed_ring_drift_temp, crossed_ring_supply and crossed_idac.

The slicer runs have no mismatch and do not stand in for the 16 samples of its row. The lane, the model and the ring's spacing bench are not part of the target and were not run at the crossings.
