# Gauro datasheet

Gauro receives 2 GBd NRZ over an organic package trace and recovers its own clock. The line is terminated in 50 Ω per side and equalised by one source-degenerated CTLE stage. Eight StrongARM slicers sample the CTLE output at the eight phases of a 500 MHz pseudo-differential ring, four for data and four for edges, and a demux retimes them into sixteen bits at 250 MHz. The loop logic builds 16-bit data and edge words at 125 MHz, votes early or late on every transition and steers the ring through a 10-bit current DAC. The ring's bands switch capacitance at an unchanged mid-scale current, so one DAC step is the same fraction of the frequency in every band.

## Operating conditions

| Quantity | Value |
|---|---|
| process | SG13G2, thin-oxide devices, kit resistors, MIM capacitors and ESD diodes |
| supply | 1.14 to 1.26 V (1.2 V typical) |
| temperature | −40 to 105 °C |
| rate | 2 GBd NRZ (2.4 GBd as a stretch aim) |
| reference | 125 MHz |
| far end | 800 mVppd into 100 Ω, 50 Ω a side, common mode 0.80 V, 60 ps edges |
| channel | the bench package trace, 6.15 dB at 1 GHz with two aggressor pairs |

The corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 105 °C, resistors and capacitors wcs) and fast (ff, 1.26 V, −40 °C, bcs).

## Ports of the slice

| Port | Direction | Function |
|---|---|---|
| padp, padn | in | line at the package pads |
| refclk | in | 125 MHz reference into the logic's reference domain |
| por_n | in | power-on reset of the logic (low = reset) |
| vdd, vss | supply | 1.2 V and ground |

The data and edge words, the PRBS checker's status and the loop state are registers of rx_logic (see the logic page). The block ports and the lane's wire loads are on the block pages and the lane page.

## Blocks

| Block | File | Content | Power at typical | Page |
|---|---|---|---|---|
| rx_term | `cells/rx_term.sp` | pads with 200 fF MIM plates, ESD diodes, 50 Ω rppd to vtt, vtt divider | 0.20 mW | `doc/blocks/rx_term.md` |
| ctle | `cells/ctle.sp` | input switches, degenerated NMOS pair, rppd loads, RC degeneration | 1.99 mW | `doc/blocks/ctle.md` |
| slicer | `cells/slicer.sp` | StrongARM, output latch, 6-bit capacitive trim | 0.06 mW each | `doc/blocks/slicer.md` |
| ring | `cells/ring.sp` | four-stage starved ring, kick, 4-bit band capacitors, eight phase buffers | 1.65 mW with idac | `doc/blocks/ring.md` |
| idac | `cells/idac.sp` | 10-bit PMOS DAC with offset, three segmented bits | with ring | `doc/blocks/idac.md` |
| demux | `cells/demux.sp` | retiming, 1:2, ÷2 and ÷4 dividers, dummy loads | 0.48 mW | `doc/blocks/demux.md` |
| bias | `cells/bias.sp` | constant-gm reference for the idac, rppd-referenced current for the ctle | 0.30 mW | `doc/blocks/bias.md` |
| rx_logic | `rtl/` | word capture, bang-bang detector, loop filter with delta-sigma, PRBS7 checker, start registers | not yet reported | `doc/blocks/logic.md` |

The block powers come from each block's own bench at the typical corner (schematic), named on its page.

## Results

Every figure below comes from a simulation of the schematic (no block is drawn yet) or from the channel model. Rows of the specification not listed here have no figure yet and stand in `signoff/pending`.

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| channel_loss | 6.0 to 6.3 dB | 6.15 dB | channel model | `signoff sim signoff/gauro.toml channel --corner typ` |
| channel_fext | −32 to −28 dB | −30.0 dB from each aggressor pair | channel model | same run |
| channel_pulse | at most 5% | 0.004% | channel model | same run |
| ctle_eye_width | at least 0.40 UI at slow | 0.83 UI (0.84 typ, 0.86 fast) | schematic | `signoff sim signoff/gauro.toml eye --corner slow` (and typ, fast) |
| ctle_eye_height | at least 90 mV at slow | 603 mV (609 typ, 605 fast) | schematic | same runs |
| ring_band_coverage | 100% at every corner | 100% at typ, slow and fast | schematic | `signoff sim signoff/gauro.toml ring --corner typ`, then `--corner slow,fast` |
| ring_600 (stretch) | at least 600 MHz at typ | 666 MHz | schematic | same run at typ |
| slicer_offset | at most 12 mV over 16 samples | worst 3.69 mV (fast sample 12), 1.80 typ, 1.73 slow | schematic, mismatch | `signoff sim signoff/gauro.toml slicer` (16 samples at each corner) |
| prbs7_errors_typ | 0 errors | 0 errors (logic's checker also 0) | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| prbs7_bits_typ | at least 120 bits | 256 bits of 400 sent | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| energy | at most 10 pJ/bit at typ | 2.54 pJ/bit (logic's standard cells only, the synthesised logic not yet counted) | schematic | `signoff run signoff/gauro.toml` in CI (lane bench at typ) |
| prbs7_errors, prbs7_bits | every corner, extracted ring | not met: slow and fast not brought up, ring not drawn | | pending |
| model_agreement, lock_time, ber_poles_low, ber_poles_high, margin_1e15 | | no model yet | | pending |
| logic_bench, logic_reset | | no logic bench around the model yet | | pending |
| flow_setup_slack, flow_hold_slack, flow_route_violations | | no flow yet | | pending |
| prbs7_2g4_errors, prbs7_2g4_bits (stretch) | | no 2.4 GBd lane yet | | pending |

## Budgets of the plan

| Budget | Figure | Run | Status |
|---|---|---|---|
| CTLE peaking at 1 GHz, 6 to 8 dB | 7.2, 6.6, 7.2 dB (typ, slow, fast) | eye bench | met |
| trim LSB at most 2 mV, range at least ±50 mV | 1.85, 1.69, 2.03 mV and ±57, ±52, ±63 mV | hand runs of the slicer alone | LSB 0.03 mV over at fast |
| slicer resolves 10 mV within 450 ps at slow | 334 to 342 ps | hand run of the slicer alone | met |
| phase spacing error under 10 ps | 0.09, 0.34, 0.82 ps | ring bench | met |
| slicer clock edges under 50 ps | at most 74, 98, 61 ps, not resolved at the bench's 25 ps step | ring bench | unverified |
| d ln f / d ln I within 0.9 to 1.1 around mid-scale | 0.95 to 1.00, 0.82 to 0.91, 1.03 to 1.07 | ring bench | missed at slow |
| neighbouring bands at most 10% apart | at most 5.3, 5.8, 4.7% | ring bench | met |
| idac monotonic | DNL from -67 to +4 LSB over six mismatch samples | `signoff sim signoff/gauro.toml idac --corner typ` | missed |
| demux samples 150 ps after the slicer settles at slow | 523 ps | `tools/demux_logic_check.py` | met |
| loop latency at most three clk125 cycles | 1.51 cycles in the logic, 3.03 to 3.06 from a word's first slicer sample | logic unit bench, demux check | 0.06 cycle over from the first bit |
