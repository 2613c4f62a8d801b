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

The eye, slicer and demux benches were run at all five crossings by `make -j2 crossed CROSSED="gauro.eye gauro.slicer gauro.demux"` on the working tree on top of commit f7a91ae, all from the schematics. `doc/crossed.md` holds every figure of that run.

Every run holds.

| Bench | Worst figures over the five crossings | CPU a crossing |
|---|---|---|
| eye | width 0.8125 UI (fast_cold_wcs), height 518.1 mV (fast_hot_low), CTLE output common mode 0.73 to 0.85 V | 125 to 161 s |
| slicer | residual offset after trim 3.98 mV at nominal (fast_hot), trim codes 31 and 32 | 33 to 47 s |
| demux | no bit error in 176 or 192 bits, input setup at least 390 ps, align margin at least 560.6 mV (slow_cold and slow_cold_bcs), phase edges 103.9 to 106.2 ps | 92 to 110 s |

The height is lowest at fast_hot_low, which also has the lowest CTLE output common mode (0.73 V). The slicer runs have no mismatch and do not stand in for the 16 samples of its row. The demux's first-half flops stay within 9.4 mV of their rail while the c6 flops sample them, at every crossing, so the 100 ps phase edges do not disturb the align stage. The 15 runs took 1457 CPU s, with a load average of 5 to 7.5 on the eight-core machine.

A first run of the same target stopped the demux bench at slow_cold_bcs, where ngspice found no operating point (see the note on the demux operating point). The bench was mended and the whole run repeated, and the figures above come from that second run.

## Not run yet

The ring bands (ring.ring), the slice's ring bench (gauro.ring) and the idac bench (gauro.idac) wait for the range trim of the idac and the ring's reworked bench, which are being built, so none of them was run at the crossings with this target. The full run is `make -j2 crossed` with the default variables, after those benches are in place. To size it, each of the three was run once at fast_hot_low alone (`signoff sim crossed/ring.toml ring --corner fast_hot_low -j 1`, and the same with `crossed/gauro.toml` and the benches ring and idac) on the working tree of 21 December 2026 between 00:00 and 00:18 UTC, while those benches were still being changed. They took 229 CPU s (ring.ring), 322 CPU s (gauro.ring with its drift and supply runs) and 440 CPU s (gauro.idac, six samples), and their figures are not quoted here. With the eye, slicer and demux, a crossing then costs about 1300 CPU s, and the five about 110 CPU minutes, more where ss transistors at −40 °C slow the DC sweeps. At `-j2` that is about an hour of wall time on a quiet machine. Its figures renew the pending rows crossed_ring_coverage, crossed_ring_operating_point and crossed_idac, which still quote runs made before this target existed. The lane, the model and the ring's spacing bench are not part of the target.
