# rx_logic

rx_logic is the receiver's loop logic in synthesisable SystemVerilog (`rtl/`, top `rx_logic`). The reference domain on the 125 MHz bench clock holds the bring-up sequencer with its time-outs, the search engine that the range, band and code searches share, the clk250 frequency counter and the register block. The rx domains on clk250 and clk125 from the demux capture 16-bit data and edge words, run the bang-bang detector, the loop filter with its delta-sigma and the PRBS checker, and count slicer ones and edge votes over fixed windows for the sequencer. The same sources build the Icarus image for ngspice d_cosim and the Verilated model, and the file list is kept once, in the variable `SOURCES` of `rtl/Makefile` (`make -C rtl sources` prints it).

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref, por_n | in | 1 | 125 MHz reference and power-on reset (low = reset) |
| clk250, clk125 | in | 1 | ring/2 and ring/4 from the demux |
| dq, eq | in | 8 | demux data and edge bits, bit 0 earliest, eq k is the edge after dq k |
| preset_valid | in | 1 | load the preset at por release and go straight to track |
| preset_band, preset_code | in | 4, 10 | band and DAC code register |
| preset_range | in | 3 | idac range |
| preset_integral | in | 18 | integral, DAC LSB with 8 fraction bits |
| preset_sigma | in | 8 | delta-sigma accumulator |
| preset_trim | in | 48 | slicer k in bits 6k+5 to 6k, offset binary |
| preset_locked | in | 1 | lock state |
| kick_gain | in | 3 | proportional kick in LSB (1 to 4), unless the register overrides it |
| reg_write, reg_addr, reg_wdata | in | 1, 5, 16 | register port, reference domain |
| code, band | out | 10, 4 | DAC code c9..c0 and ring band b3..b0 |
| dac_range | out | 3 | idac range r2..r0 (R = 4 r2 + 2 r1 + r0, higher is faster) |
| ring_en, kick | out | 1 | ring enable and start-up kick (high = kicked) |
| cal | out | 1 | CTLE input switches open |
| rstn | out | 1 | demux divider reset (low = reset) |
| trim | out | 48 | slicer trims |
| locked, step, error_step | out | 1, 3, 3 | lock, sequencer step (0 start, 1 calibrate, 2 band, 3 frequency, 4 phase, 5 track, 6 error) and the step that timed out |
| rail | out | 1 | integral at 0 or 1023 |
| cal_fail | out | 8 | slicer whose trim search ended at code 0 or 63 |
| prbs_sync, prbs_errors | out | 1, 16 | checker state and saturating error count |
| reg_rdata | out | 16 | register read data for reg_addr |
| vote | out | 2 | signed vote of the current word, +1 late |
| loop_integral, loop_sigma | out | 18, 8 | loop filter state |

The preset inputs and kick_gain must be static while por_n is high. They enter the clocked logic without synchronisers.

## Clock domains and resets

| Domain | Clock | Reset asserted by | Content |
|---|---|---|---|
| reference | clk_ref | por_n | sequencer, search engine, register block, frequency counter control |
| rx 250 | clk250 | rstn | half-word capture, clk250 edge counter |
| rx 125 | clk125 | rstn | words, detector, PRBS checker, slicer and vote windows |
| loop | clk125 | por_n or the sequencer's loop clear | loop filter, kick gain, PRBS mode and loop enable as received |

Every reset is asserted asynchronously and released through two flops on its own clock. With the ring stopped the rx and loop domains stay in reset, so every output keeps a defined value. After power-on, rstn is lowered only by por_n. The loop domain has its own reset, so the sequencer can return the DAC to mid-scale at a restart without touching the dividers.

Values cross between domains by four-phase handshake (request and acknowledge each through two flops), so a reset of the sending side never reads as a transfer:

| Link | Direction | Content |
|---|---|---|
| loop message | reference to loop | load strobe with a DAC code (integral = code, sigma 0) from a search or the LOAD_CODE register, loop enable, kick gain, PRBS15 mode |
| frequency snapshot | clk250 to reference | free-running count of clk250 edges, sampled on request |
| slicer ones | rx 125 to reference | ones of each slicer over the last 16 words |
| vote window | rx 125 to reference | late, early and glitch counts over the last 256 words, with code, integral, sigma and PRBS error count |

A message is sent whenever the sequencer or the register block asks for a load or the loop settings differ from the last ones sent, and the sequencer waits for the acknowledge before it counts. A register load goes ahead of a pending search load, which follows in the next message. The rail flag and PRBS sync reach the reference domain through two flops.

## Bring-up

| Step | Action | Time-out |
|---|---|---|
| start | release the kick and the dividers, count clk250; without edges drop ring_en with the kick held, raise it, release the kick and count again | 10 µs |
| calibrate | cal high, binary search of each slicer's trim from its own samples | 50 µs |
| band | binary search of the range at band 8 and code 512, then of the band at code 512 and the range kept, each followed by the unmeasured of its result and the two neighbours, keeping the nearest count | 30 µs |
| frequency | six coarse steps at 256 reference cycles, re-centre, four fine steps at 1024 | 80 µs |
| phase | close the loop, declare lock from the votes and a frequency count | 30 µs |
| track | monitor lock, return to band on loss or at a rail, to start if clk250 stops | none |

A step that passes its time-out stops the sequence in step 6 with error_step naming it, the loop open and cal low. A restart through the control register leaves any step for start.

**Start.** At power-on the ring is enabled with its kick held, at range 4 and the start band. The kick and rstn are released 16 reference cycles after por release, and after 16 more the counter runs over 64 cycles. At least 32 clk250 edges (a quarter of the nominal 128) count as running. Otherwise the ring is restarted: ring_en low for 32 cycles with the kick held, ring_en high for 16, then the kick released. The loop domain is held in reset from the restart until the kick is released, so the code returns to 512. A restart also returns the range to 4.

**Calibrate.** All eight searches run at once from trim 32, most significant bit first. Slicer k (k = 0 to 3) gives data bits k, k+4, k+8 and k+12 of each word and slicer 4+k the edge bits at the same places, so a 16-word window holds 64 samples of each. A higher trim raises the slicer's threshold, so a bit is kept when more than 32 samples are ones. The third window after each trim change is used, because the first two can hold samples taken before it. A search that ends at 0 or 63 sets that slicer's cal_fail bit, and the sequence goes on. The six steps take about 2.5 µs.

**Band.** A higher range and a higher band are both faster. With code 512 loaded and band 8 set, the range is searched first, then the band at the range kept. Each binary search starts at the middle (range 4, band 8), and a count below the target of 512 clk250 edges in 256 reference cycles (a ring at 500 MHz) keeps the bit. The result of the binary search and its two neighbours are then counted where not yet measured, and the setting with the count nearest 512 among all measured is kept. Every range and band change settles for 16 cycles before it is counted. The range takes three or four counts and the band four to six, each of about 2.1 µs, so the step takes 15 to 21 µs against its time-out of 30 µs.

The binary search moves up only from a trial that counted slow, and the upper neighbour of its result is always a trial that counted fast, so it is never counted twice. The range step therefore writes no range above the first trial that counted fast (range 7 when none did), and the fastest ring that the searches can write at a corner is the fastest of the range probes (band 8, code 512) or band 15 and code 1023 at the range kept. Before the band step the ring runs at range 4, code 512 and the start band, so a start band above 8 written to CONTROL adds that setting to the bound.

**Frequency.** The coarse search sets code bits 9 to 4 with 256-cycle counts (one count is about 6.5 LSB). Because one coarse decision can be wrong by that much, the fine search is re-centred on the middle of the coarse bin and spans 32 codes from 16 below it (clamped to 0 to 992). Four steps at 1024 cycles (target 2048) set offset bits 4 to 1, and the final code is the middle of the last two-code bin. Every trial code is written through the loop message while clk250 runs and settles for 8 cycles before it is counted.

## Search engine

The range, band, coarse and fine searches run on one count-and-compare engine (`rtl/frequency_search.sv`, instance `engine` in the sequencer). The sequencer starts it with the search to run and, for the fine search, the re-centred base, applies each trial setting that it writes, and takes the result when it reports done. For each trial the engine waits for the setting (a range or band at once, a code on load_done), settles, starts the frequency counter, compares the count with the window's target, keeps the bit of a slow count, and records the nearest count. A count that reports a stopped clock ends the search, and the sequencer stops in error at the step in progress.

| Search | Trial bits | First trial | Window, target | Settle | Neighbours | Result |
|---|---|---|---|---|---|---|
| range | 2 to 0 | 4 | 256, 512 | 16 | yes | nearest count |
| band | 3 to 0 | 8 | 256, 512 | 16 | yes | nearest count |
| coarse | code 9 to 4 | 512 | 256, 512 | 8 | no | binary result |
| fine | offset 4 to 1 above the base | base + 16 | 1024, 2048 | 8 | no | binary result |

A restart, a code write in phase or track and a time-out abort the engine together with the counter.

**Phase and track.** The loop is closed and the counter runs back to back over 1024 cycles. Each 256-word vote window (2.05 µs, one period of the 500 kHz jitter) gives the late and early crossings and the glitches, edge samples that differ from two equal neighbouring data bits. A window is good when it holds at least 512 transitions, late and early differ by at most an eighth of them, and the glitches are at most 1/256 of them. Lock is declared after two good windows in a row, the first window after the loop closes not counted, when the last count is within 2 of 2048 (about 1000 ppm of the reference). In track, lock is dropped after two consecutive windows with fewer than 512 transitions or with late and early differing by more than three quarters of them, well above the 46% one-sided share that the specified jitter causes for part of a period. Loss of lock or the rail flag returns to band, which searches the range again from 4. A snapshot request that clk250 does not answer within 40 cycles returns to start. With locked low (a preset without lock) track declares lock as phase does.

A loop that slips steadily keeps its votes nearly balanced, because the phase sweeps the whole UI, but its data samplers pass the crossings once a slip and produce glitches there. A locked loop produces none, with or without the specified jitter. The frequency check counts the ring once, when the windows first balance, and track does not count again. A far end 3000 ppm off is never declared locked in the logic bench's cases, but a hand run of the logic at typ on the bench's inputs (not kept) declared a far end at +1500 ppm locked at 81.5 µs, because its count was taken while the loop was still pulling in. A count repeated in track is not built, and stands in the pending list as lock_frequency_recheck.

## Preset

With preset_valid high, band, range, code, trims, locked and step show the preset from reset on, so the ring never runs at mid-scale before the preset is loaded. At por release kick and rstn follow por_n at once, because neither the ring nor the dividers run on clk_ref, and the sequencer enters track at its first reference edge. The loop domain leaves reset at the second clk125 edge after the dividers start, loads the preset integral, sigma and code register at the third and applies the first vote at the fourth, about 26 ns after rstn rises. The preset is armed only until the first restart, so a later restart never loads it again.

## Word capture

The demux presents eight bits at each rising edge of clk250. clk125 is sampled on the falling edge of clk250, and a pair of half-words is formed at the clk250 edges where clk125 falls, so the pair is steady for 4 ns around each rising edge of clk125. No path is timed across the edge at which clk125 follows clk250. A word is valid when both of its halves were captured after the rx reset, and the crossing from the previous word is judged only when that word was valid too.

## Phase detector and loop filter

For each of the 16 crossings of a word (the first one uses the last bit of the previous word) a transition whose edge sample equals the later bit counts as late and one whose edge sample equals the earlier bit as early. The vote is the sign of late minus early, so a late clock gives +1, which raises the code and the ring frequency.

At each rising edge of clk125 with the loop enabled and a valid word:

| Register | Update |
|---|---|
| integral (18 bits, 8 fractional) | integral + 4 × vote, held within 0 to 1023.996 |
| sigma (8 bits) | (sigma + fraction of integral) mod 256 |
| code | integer of integral + carry of that sum + vote × kick gain, held within 0 to 1023 |

The integral step is 4/256 = 2^-6 LSB a vote. The code uses the integral and sigma of the previous cycle, so the kick reaches the code in the same update as the vote. A kick gain of 0 reads as 1 and above 4 as 4. A load replaces the three registers in one cycle. The loop reset leaves code 512, integral 512.0 and sigma 0. rail is high while the integer part of the integral is 0 or 1023.

## Latency

The code changes at the first rising edge of clk125 after the word is captured, 1.27 clk125 cycles after the clk250 edge at which the logic reads the word's second half (Icarus bench). With the transistor demux in front, the code follows the slicer sample of the word's last bit by 2.09 clk125 cycles at the typical corner (2.12 at slow) and that of its first bit by 3.03 (3.06 at slow), about 2.6 on average over the word (`tools/demux_logic_check.py`, schematic demux, first-cut logic with the same capture path).

The logic bench holds this latency in its case vote_to_code_latency (`signoff sim signoff/gauro.toml logic`, Verilated logic behind the model's demux stand-in, which reads ring periods m and m + 1 at the clk250 edge after ph6 of period m + 3 as the demux bench does). A single late crossing, placed in turn at each of the 16 positions of a word, moves the code by the kick 2.08 to 3.02 clk125 cycles after its edge sample, 2.55 on average, and the case fails when the average exceeds three cycles. The path holds the demux's delay, the half-word and pair registers on clk250, the word register and the code register on clk125, so one more clk125 register in it gives 3.55 (`tests/faults/vote_register.patch`, which registers the vote in the detector).

## PRBS checker

The checker handles PRBS7 (b(n) = b(n-6) xor b(n-7)) and PRBS15 (b(n) = b(n-14) xor b(n-15)), selected in the control register. Its reference is a 16-bit-a-word generator. While hunting, the generator is seeded from the received bits, and sync is declared after two clean words whose window holds a one. In sync the generator runs free, so one wrong bit counts once in the saturating error count, and six or more errors in a word return it to hunting. A change of mode returns it to hunting. The count is cleared only by reset. Sync is status only and never moves the sequencer.

## Register map

Addresses are 5 bits and data 16 bits. Reads are combinational in the reference domain. Fields marked snapshot are taken at the end of each 256-word vote window.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0x00 | STATUS | read | 2:0 step, 3 locked, 4 rail, 5 prbs sync, 8:6 error_step |
| 0x01 | CAL_FAIL | read | 7:0 cal_fail |
| 0x02 | PRBS_ERRORS | read | 15:0 error count (snapshot) |
| 0x03 | LOOP_CODE | read | 9:0 code (snapshot), 15:12 band |
| 0x04 | INTEGRAL_LOW | read | 15:0 integral bits 15:0 (snapshot) |
| 0x05 | INTEGRAL_HIGH | read | 1:0 integral bits 17:16, 15:8 sigma (snapshot) |
| 0x06 | COUNT | read | 15:0 last clk250 count |
| 0x07 | LATE | read | 12:0 late crossings in the last window (snapshot) |
| 0x08 | EARLY | read | 12:0 early crossings in the last window (snapshot) |
| 0x09 | GLITCHES | read | 12:0 glitches in the last window (snapshot) |
| 0x0a | DAC_RANGE | read | 2:0 idac range in effect (4 after reset, the preset with preset_valid) |
| 0x10 to 0x17 | TRIM0 to TRIM7 | read | 5:0 trim of slicer 0 to 7 |
| 0x1e | LOAD_CODE | read, write | 9:0 DAC code to load, reads the last code written (512) |
| 0x1f | CONTROL | read, write | 3:0 start band (8), 6:4 kick gain (0 = the kick_gain pin), 7 PRBS15, 15 restart (write 1, reads 0) |

Other addresses read 0. The start band is the band during start and calibrate.

A write to LOAD_CODE sets the integral to the code with a zero fraction and sigma to 0 through the loop message, as the searches do. Neither the dividers nor the rx domains are reset, so clk250 keeps running while the code reaches the DAC a few clk125 cycles after the write. In phase and track the write also drops lock and starts the phase step again, because a code written by hand says nothing about the far end, and lock is then declared only from new vote windows and a frequency count. With the loop closed, the integral moves on from the written code at the usual rate. In the band and frequency steps the written code disturbs the count in progress until the search loads its next code. A write while the loop domain is held in reset by a restart is dropped.

## Co-simulation

`lane/rx_logic_io.sp` wraps the logic for ngspice d_cosim under Icarus (`rtl/sim/rx_logic_cosim.sv`, timescale 1 ps). Every input passes a kit buffer (sg13g2_buf_1) and an adc_bridge with one 0.6 V threshold. Every output passes a dac_bridge (30 ps edges, `{vdd}` high) and a kit buffer (sg13g2_buf_4 for band, cal and rstn, sg13g2_buf_1 elsewhere, the range lines included, which are static between searches like the code lines). Bridge and cosim delays are 1 ps. Ivlng moves at most 32 bits a port, so the wrapper has one 20-bit input and three outputs of 21, 24 and 24 bits, in pin order. The subcircuit's ports are:

```
refclk por_n clk250 clk125 dq0..dq7 eq0..eq7 c0..c9 b0..b3 r0..r2 kick ring_en cal rstn
s0t0..s0t5 s1t0..s1t5 ... s7t0..s7t5 vdd vss
```

The file is written by `io_netlist()` in `tools/logic_start.py`, and a test keeps the two equal. With a start state, `write_io_netlist(path, start)` writes the same subcircuit with the static trim lines of each level on one shared sg13g2_buf_4, which removes 184 of the 192 trim buffer devices. It is valid only while the trims never change, that is in track from a preset, and `changed_trims(rows, start)` must then return no field.

The wrapper drives preset_valid high and reads its start state at time zero from `logic_start.txt` in the ngspice working folder. `tools/logic_start.py` converts the lane's start file (`convert(lane_start, logic_start)`, `read_lane_start`, `write_lane_start`) and `stage(run_dir, start)` also builds and copies the Icarus image `rx_logic_cosim.vvp`. The lane's start file carries the range as `range = R`. The wrapper's file holds one hex word a line: format 3, band, code, integral_q8, sigma, kick_gain, trim0 to trim7, locked, range and the 16-bit sum of those fifteen fields. A missing, garbled or out-of-range file leaves every output unknown and writes an error line into the trace, which `read_trace` raises on.

The wrapper writes `logic_trace.txt` in the same folder, one line at each falling edge of clk125 once the loop filter is loaded. The first line comes before the first vote is applied, so `compare_first_row(rows, start)` lists the fields that differ from the start state (step must be 5).

| Column | Content |
|---|---|
| time_ns | time of the line |
| step, locked | sequencer step and lock |
| band, range, code | band, idac range and DAC code in effect |
| integral_q8, sigma | loop filter state, integral in 2^-8 LSB |
| kick_gain | kick gain in use, after clamping |
| trim0 to trim7 | slicer trims |
| vote, vote_sum, kick_step | vote of the current words, late minus early, and the kick it applies at the next edge |
| data, edge | captured words in hex, bit 0 earliest |
| sync, errors | PRBS checker state |
| rail | rail flag |

## Build and benches

| Command | Result |
|---|---|
| `make -C rtl` | Icarus image `build/rtl/rx_logic_cosim.vvp` |
| `make -C rtl lint` | Verilator lint with -Wall and an Icarus elaboration of rx_logic, both without warnings |
| `make -C tests/logic` | self-checking Icarus bench, then the reset test |
| `python3 benches/logic_reset.py` | reset test, prints the outputs left unknown and `reset_unknowns` |
| `python3 benches/logic_bench.py` | signoff bench `logic`, the reset test and the model's logic bench on the hand-made inputs, prints each case's verdict as a comment, `reset_unknowns`, `failures`, `cases` and `cpu_s` (both parts) |
| `make -C tests/logic cosim` | rx_logic_io in ngspice with fixed late-clock bits and a preset, pins and first trace row against the start state (`--shared-trims` through `python3 cosim_smoke.py` uses the shared trim buffers) |

The unit bench surrounds the logic with a behavioural ring whose clk250 and clk125 follow range, band and code (1.21 a range, 5% or 15% a band, 300 ppm an LSB, times a scale that moves every range alike) and stop while rstn is low, and with slicer offsets for calibration. It checks the reset values, the preset path with the range and its register, word capture, votes, kicks and integral steps, kick gain from the register and the pin, the delta-sigma average, the latency, both PRBS modes, the rail flag and the range searched again after it, whole bring-ups, calibration with one slicer beyond the trim range, lock kept under 46% one-sided jitter and dropped under one-sided votes with the range searched again, phase steps that never lock with votes 60% late or with balanced votes and glitches, a restart by register, a stopped clock in track, codes 300 and 700 written to LOAD_CODE in track, a latched ring and a dead one, and a calibration time-out.

Each bring-up checks that the range and the band kept are the ones whose counts at band 8 (or at the range kept) and code 512 are nearest the target, the code within 2 of the bench ring's, the band step within 28 µs, lock within 81 µs of the band step's start, the range register, and that no setting written during the searches runs faster than the fastest range probe or band 15 and code 1023 at the range kept. The bring-ups are codes 550, 300 and 700 at range 4 (550 is 6 LSB above a coarse threshold), the ring at 2.2 and at 0.45 times its nominal frequency, which must keep ranges 0 and 7, and the ring at 0.88, where the binary search ends at range 4 and its faster neighbour 5 is nearer and must be kept. The loops are open: the bench ring follows the code, but nothing moves the line's phase.

The reset test (`tests/logic/reset_test.sv`) drives por_n from unknown to low with the ring stopped, releases it, starts the ring, resets with the clocks running, loses the clocks and resets without them, and repeats with a preset. Every output is tested at every edge of every clock, and an output unknown at any of those instants after por_n first falls counts once.

| Figure (run) | Value |
|---|---|
| bench checks, `make -C tests/logic bench` (Icarus) | 259 passed, 0 failed |
| lock after the band step began, codes 550, 300, 700 at range 4 (same run, behavioural ring) | 79.0, 74.4, 78.8 µs |
| final codes for 550, 300, 700 (same run) | 549, 299, 699 |
| ring at 2.2, 0.45 and 0.88 times nominal: range (binary result), band, code (same run) | 0 (0), 7, 589; 7 (7), 13, 453; 5 (4), 7, 465 |
| lock after the band step began, ring at 2.2, 0.45 and 0.88 (same run) | 76.0, 76.5, 77.5 µs |
| band step, range and band searches, all six bring-ups (same run) | 16.3 to 20.9 µs |
| fastest setting written during the searches against its bound, ring at 2.2 (same run) | 1100.0 MHz (range 4 probe), bound 1100.0 MHz |
| stopped clock in the range search to error (same run) | under 5 µs, error_step 2 |
| loop closed after por release (same run) | 22.0 ns |
| latency (same run) | 1.27 clk125 cycles |
| LOAD_CODE write to integral loaded, codes 300 and 700 (same run) | 6 and 6 clk125 cycles |
| reset_unknowns, `python3 benches/logic_reset.py` (Icarus, 11063 instants) | 0 |
| reset_unknowns with the reset of prbs_errors removed, of cal_fail, or of the range | 2 (the output and reg_rdata) |
| bench checks with the neighbour comparison removed from the range search | 9 failed |
| cosim smoke, per-line and shared trim buffers (ngspice, kit cells, typical) | 24 and 25 passed, loop closed 29.2 ns after por release, 239 and 109 CPU s on a loaded machine |
| synthesis, `yosys` read_slang and generic synth | 1107 flops, 5897 cells, no latch |
