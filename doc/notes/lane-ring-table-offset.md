# Ring table against the lane's ring

The first run of the whole lane bench at the typical corner (`signoff sim signoff/gauro.toml lane --corner typ` while commit d405b63 was prepared, schematic, the committed idac and the ring with its enable, run folder not kept) failed its phase test with every bit correct. The model locked at band 14 with the code register at 440 and the integral at 437.5 codes, and its ring table gives 500.71 MHz at code 440. The lane's snapshot of the free ring ran at 501.27 MHz there, 1380 ppm faster than the start file's ring_f_hz (500.57 MHz, the model's own ring while it settled after the last kick) and 1120 ppm faster than the table.

The lane started 0.049 UI early against an aim of 0.054 UI early, and the loop voted early on all 28 updates. The code sat at 435 and 436, the integral minus the kick of two LSB (about 920 ppm), which still left the ring about 340 ppm faster than the far end, so the samplers drifted early at about 0.0055 UI an update to 0.234 UI. The mean error of the last eight updates was −0.214 UI against a limit of 0.091 UI (half the model's dither of 0.143 UIpp plus 0.02 UI). All 387 compared bits were correct, the eye at the CTLE output was 0.797 UI wide against the model's 0.813 UI, and the energy was 2.76 pJ/bit. In the CI run that followed (its commit is not recorded), the offset was 1382 ppm at typ (band 14, code 440), 806 ppm at slow (band 14) and 905 ppm at fast, where the lane still held its phase.

## Cause

The table took every band at code 512 from one run that switched the band every 2 ns and measured one period of each phase, and codes 0 and 1023 from two such runs through bands 0, 8 and 15. The parts of the offset at typ, band 14 and code 440, were measured on the table's own deck (ring, idac and bias, the committed cells, schematic) with the lane's step and tolerances, each run 24 ns from the running pattern with every bias at its operating point and measured from 16 to 24 ns, against the lane's own snapshot function run on its own (hand runs in a scratch folder outside the project that was not kept, figures from the schematic, which no committed target makes again):

| Part | Frequency at band 14, code 440 | Share of the offset |
|---|---|---|
| table of the CI version (run base_typ) | 500.710 MHz | |
| the sweeps' readings, chiefly band 14 at code 512 read 918 ppm below a run of its own | | +943 ppm |
| quadratic in ln I through codes 0, 512 and 1023 | | −31 ppm |
| table's deck without loads, a run of its own | 501.167 MHz | |
| slicers and demux as loads, inputs static | 501.210 MHz | +87 ppm |
| slicer inputs swinging with data, as from the CTLE | 501.226 MHz | +31 ppm |
| lane's snapshot (front end, CTLE outputs, the lane's control drivers and wires) | 501.265 MHz | +79 ppm |

The tolerances add nothing: the table's runs and the snapshot both run with a 25 ps step, trtol 7 (`set xtrtol=7`, and neither deck has an A device) and `.option klu`. The idac's current adds nothing either. The mean current into the ring in the transient was 110.6782 µA against 110.6778 µA from the DC sweep at code 440 (4 ppm of current), and the bias nodes (iout, iref, vbp) of the snapshot and the table's loaded run agree within 0.3 mV. The interpolation across bands and codes adds −4 ppm in all. The main part is the sweep itself. After a band switch the frequency overshoots by several tenths of a percent and creeps back over several nanoseconds (a run that switched band 15 to 14 read 430 ppm low 2 ns later and 100 ppm low 14 ns later), so a single period measured 2 ns after each switch depends on the band's history in the sweep. The sweep's readings of neighbouring bands were off by different amounts (band 13 by 619 ppm, band 14 by 918 ppm, band 15 by 876 ppm at typ), so no single correction would serve both bands either side of the lock.

## Fix

The model bench's table (`build_table` in `tools/ring_table.py`) is now anchored near the lock. The mid-scale sweep over all sixteen bands still gives the table's shape, now on an ideal current source at the idac's mid-scale DC current, and each band follows its mid-scale frequency with the ring's slope d ln f / d ln I from a step of that source at the end of the sweep. The two bands whose mid-scale frequencies lie either side of 500.15 MHz (2 GBd at +300 ppm) are then run at their code nearest that frequency, each in a run of its own of 11 ns on an ideal source at that code's DC current, from the running pattern as the lane's snapshot starts, and measured from 7 to 11 ns. The band nearest the target is run once more without the loads at its code nearest the target on the table scaled to those two runs, which lies within about a code of the model's lock, and at that code again as the lane has it: with the idac and the bias block, the slicers, the demux and the lane's wires, and rx_term and the CTLE driving the slicers from data at the pads. That run lasts 16 ns and is measured from 12 ns on, because the divided idac that entered the cell during this work settles slowly after the start (212 ppm between the windows of 7 to 11 and 16 to 24 ns at typ, where the window of 12 to 16 ns read within 5 ppm of the latter). The ratio of the two runs carries the loads and the real idac to the other anchor. Each anchored band is scaled to its anchor, and the other bands take the ratio of the anchor on their side. The logic's band search keeps the band whose mid-scale count is nearest the target, so the model locks in one of the two anchored bands. The table takes the idac's current at every code from its DC sweep, so a new idac enters through the sweep and the loaded anchor alone.

The tolerances were already the lane's and stay so. The start file's ring_f_hz is now the table at the handed-over band and code (see the note on the held start code), so the lane's ring_f_snapshot_error_ppm is the table's offset at the start.

## Results

The model bench after the fix (`signoff sim signoff/gauro.toml model --corner CORNER -j 1`, runs v9_typ, v9_slow and v9_fast, schematic) started the lane from the states below. The cells were those of the working tree at 11:24 on 20 December 2026, with the divided idac of the idac note's third attempt, which no commit holds. The runs were not kept, so no committed target makes these figures again. The snapshot is the lane's own snapshot function (24 ns with the front end, frequency from 16 to 24 ns), run on its own at the start file's band, code and trims, and the offset is its frequency against the table there.

| Corner | Start band, code | Table there | Snapshot | Offset |
|---|---|---|---|---|
| typ | 14, 502 | 500.181 MHz | 500.219 MHz | +76 ppm |
| slow | 14, 496 | 500.135 MHz | 500.157 MHz | +45 ppm |
| fast | 15, 527 | 500.075 MHz | 500.151 MHz | +153 ppm |

Earlier versions of the fix gave +42 ppm at typ (band 14, code 435) and −60 ppm at slow (band 14, code 427) on the copied idac of the last commit, with the unloaded anchors on the idac and an 11 ns loaded anchor with data from sources at the slicer inputs and no front end (runs fix_typ and fix_slow). On the divided idac, a version with the loaded anchor measured from 7 to 11 ns read −193 ppm at typ (band 14, code 500, run v7_typ), because the divided idac's current settles slowly after the start. A run of 24 ns of the lane's circuit there fell by 212 ppm from that window to the snapshot's (run long_typ_new, a hand run), so the loaded anchor now runs to 16 ns and is measured from 12 ns on.

The fast corner lies just outside the aim of 150 ppm. There the whole table rests on one anchor (every band's mid-scale frequency lies below the target), and the divided idac still settles after 12 ns: the same anchor measured from 14 to 20 ns of a 20 ns run read 50 ppm higher (run v8_fast), which would leave 102 ppm. All three offsets lie well within the kick of two LSB (about 500 to 600 ppm on the divided idac). The lane has not been run from these start files. The runs fix_typ, fix_slow, v7_typ, long_typ_new and v8_fast were made on versions of the fix that no commit holds and were not kept.
