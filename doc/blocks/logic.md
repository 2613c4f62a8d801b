# rx_logic

rx_logic is the receiver's loop logic in synthesisable SystemVerilog (`rtl/`). This first cut captures the demux's bits into 16-bit words, runs the bang-bang phase detector, the loop filter with its delta-sigma, and a PRBS7 checker, and holds the start state in a register block. The bring-up sequencer, band and frequency search and offset calibration are not in it yet. Their place is the register block's state machine, which already owns the ring's kick and the demux's reset.

## Clock domains

| Domain | Clock | Reset | Content |
|---|---|---|---|
| reference | clk_ref, 125 MHz from the bench | por_n, released on clk_ref | register block, kick, demux rstn |
| rx 250 | clk250 from the demux | rstn, released on clk250 | half-word capture |
| rx 125 | clk125 from the demux | rstn, released on clk125 | words, detector, loop filter, checker |

Every reset is asserted asynchronously and released through two flops on its own clock. The rx resets follow the demux's rstn, so the rx domains stay in reset while the ring is stopped, and their outputs are still defined because the DAC code comes from the register block until the loop state has been loaded. The start values cross from the reference domain unsynchronised, which is safe because they are static while the rx domains are in reset. The loop enable crosses through two flops.

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref, por_n | in | 1 | reference clock and power-on reset (low = reset) |
| clk250, clk125 | in | 1 | divided ring clocks from the demux |
| dq, eq | in | 8 | demux data and edge bits, bit 0 earliest |
| start_band, start_code | in | 4, 10 | start band and DAC code |
| start_integral | in | 18 | integral path, DAC LSB with 8 fractional bits |
| start_sigma | in | 8 | delta-sigma accumulator |
| start_kick_gain | in | 3 | proportional kick in LSB, 1 to 4 |
| start_trim | in | 48 | six bits per slicer, slicer k in bits 6k to 6k+5 |
| start_loop, start_cal, start_hold | in | 1, 1, 8 | loop enable, CTLE calibration switch, reference cycles before release |
| code, band | out | 10, 4 | DAC code c9..c0 and ring band b3..b0 |
| kick, cal, rstn | out | 1 | ring kick, CTLE input switches open, demux divider reset (low = reset) |
| trim | out | 48 | slicer trims |
| prbs_sync, prbs_errors | out | 1, 16 | checker status |

## Reference domain

After por_n is released the register block copies the start inputs in one clk_ref cycle, waits start_hold cycles with the kick asserted and rstn low, then releases both in the same cycle. Its reset values are band 8, code 512, integral 512.0, kick gain 2, every trim 32, loop disabled, cal low, kick high and rstn low.

## Word capture

The demux presents eight bits at each rising edge of clk250. clk125 is sampled on the falling edge of clk250, and a pair of half-words is formed at the clk250 edges where clk125 falls, so the pair is steady for 4 ns around each rising edge of clk125. No path is timed across the edge at which clk125 follows clk250. Bit 0 of a word is the earliest, and edge bit i is the crossing after data bit i.

## Phase detector and loop filter

For each of the 16 crossings of a word (the first one uses the last bit of the previous word) a transition whose edge sample equals the later bit counts as late and one whose edge sample equals the earlier bit as early. The vote is the sign of late minus early, so a late clock gives +1, which raises the code and the ring frequency.

At each rising edge of clk125 with the loop enabled:

| Register | Update |
|---|---|
| integral (18 bits, 8 fractional) | integral + 4 × vote, held within 0 to 1023.996 |
| sigma (8 bits) | (sigma + fraction of integral) mod 256 |
| code | integer of integral + carry of that sum + vote × kick gain, held within 0 to 1023 |

The integral step is 4/256 = 2^-6 LSB a vote. The code uses the integral and sigma of the previous cycle, so the kick reaches the code in the same update as the vote. A kick gain of 0 reads as 1 and above 4 as 4.

## Latency

The code changes at the first rising edge of clk125 after the word is captured, 1.5 clk125 cycles (12 ns) after the clk250 edge at which the logic reads the word's second half. With the transistor demux in front, the code follows the slicer sample of the word's last bit by 2.09 clk125 cycles at the typical corner (2.12 at slow) and that of its first bit by 3.03 (3.06 at slow), about 2.6 on average over the word. The DAC and the ring respond after that. The first bit of a word is therefore up to 0.06 cycle (0.5 ns) beyond three cycles. Removing the word register would save one cycle but leaves 4 ns for the detector and the loop filter together, which was not taken in this first cut.

## PRBS7 checker

The checker looks for b(n) = b(n-6) xor b(n-7) in the data words. While hunting it predicts each bit from the received ones and declares sync after two clean words whose window holds a one. In sync its reference runs free from the received state, so one wrong bit counts once in the 16-bit saturating error count, and six or more errors in a word return it to hunting. The counter is cleared only by reset.

## Co-simulation

`lane/rx_logic_io.sp` wraps the logic for ngspice d_cosim under Icarus (`rtl/sim/rx_logic_cosim.sv`, timescale 1 ps). Every input passes a kit buffer (sg13g2_buf_1) and an adc_bridge with one 0.6 V threshold. Every output passes a dac_bridge (30 ps edges, `{vdd}` high) and a kit buffer (sg13g2_buf_4 for band, cal and rstn, sg13g2_buf_1 elsewhere). Bridge and cosim delays are 1 ps. Wire loads are left to the lane netlist.

The start state is read at time zero from `logic_start.txt` in the ngspice working folder. `tools/logic_start.py` writes it (`write_start(path, band=, code=, integral=, sigma=, kick_gain=, trims=, loop=, cal=, hold=)`) and `stage(run_dir, ...)` also builds and copies the Icarus image `rx_logic_cosim.vvp` that the subcircuit loads by relative path. The file holds one hex word a line: format 1, band, code, integral, sigma, kick gain, loop, cal, hold, eight trims and a 16-bit checksum of the fifteen fields before it. A missing or garbled file leaves every output unknown and writes an error line into the trace, which `read_trace` raises on.

The wrapper writes `logic_trace.txt` in the same folder, one line at each falling edge of clk125 once the rx reset is released:

| Column | Content |
|---|---|
| time_ns | time of the line |
| data, edge | captured words in hex, bit 0 earliest |
| vote, kick | vote of these words and the kick it applies at the next edge |
| integral_q8 | integral in 2^-8 LSB |
| code | DAC code in effect |
| sync, errors | checker state |
| sigma, vote_sum | delta-sigma accumulator and late minus early count |

## Build and bench

| Command | Result |
|---|---|
| `make -C rtl` | Icarus image `build/rtl/rx_logic_cosim.vvp` |
| `make -C rtl lint` | Verilator lint of rx_logic with -Wall |
| `make -C tests/logic` | self-checking Icarus bench, prints `N passed, M failed` and the figures `failures`, `reset_unknowns` and `latency_clk125`, fails on any failure |
| `make -C tests/logic cosim` | rx_logic_io in ngspice with fixed late-clock bits, checks pins against the trace |
| `python3 tools/demux_logic_check.py --corner typ` | transistor demux with the logic in d_cosim |

The bench checks word capture against a PRBS7 line, late and early votes with their kicks and integral steps, kick gain clamping, the delta-sigma average over 256 cycles, the latency, checker sync, one flipped bit counted once, loss and return of sync, and that no output is unknown from the first reference edge on, with and without a running ring.
