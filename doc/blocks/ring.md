# Ring

The ring is a four-stage pseudo-differential current-starved ring oscillator with eight phase buffers. Every starving device mirrors the one current that the idac sources into the ring at iin, and a 4-bit band code switches MIM capacitors onto the eight ring nodes. A band therefore moves the frequency at an unchanged current, and one DAC step is the same fraction of the current in every band.

## Core

Each half of a stage is a starved inverter. A PMOS of sixteen 2.5 µm by 0.5 µm units sits at vdd and an NMOS of sixteen 1 µm by 0.5 µm units at vss, each carrying 13 µA per unit at the mid-scale current (208 µA per device). The stage switches between them and the node are 16 µm (PMOS) and 8 µm (NMOS) wide, so that the starving devices and not the switches set the current of every edge. A starved cross-coupled inverter pair at a quarter of the stage current (four units, 1 µm and 0.5 µm switches) holds the two halves of each stage in opposition.

The bias is an NMOS diode of eight units at iin (104 µA at mid-scale) and a leg of eight units that feeds a PMOS diode of eight units. Both rails of the ring are thus copies of iin.

Stage k takes the nodes of stage k−1 (stage 0 takes stage 3 crossed over), so the nodes switch in the order p0, n1, p2, n3, n0, p1, n2, p3 for rising edges, one eighth of a period apart.

## Bands

Each of the eight nodes carries four binary-weighted MIM capacitors (1, 2, 4 and 8 units of 1.3 µm by 1.3 µm, about 2.6 fF a unit) whose bottom plates reach vss through NMOS switches. A band bit at 1 turns its switch off, so a higher band code gives a higher frequency. An off capacitor still loads the node through the switch junction, which is kept small (0.3 µm per unit).

## Start-up

The pseudo-differential ring has a stable state with both halves equal, which a noiseless simulator never leaves. While kick = 1, a weak NMOS (0.3 µm by 1 µm) pulls p0 low and a weak PMOS pulls n0 high. They are far weaker than a stage, so they only tilt stage 0, and the ring leaves reset in the differential mode. Every other node carries the same two devices switched off, so the load is equal on all eight nodes.

The kick must be held until the bias and the idac have settled. Released earlier, the ring can fall into the equal state for good. The ring bench holds it for 30 ns after the supply ramp.

## Phase buffers

Each phase is the complementary ring node through three inverters (0.5/1, 1.5/3 and 4/8 µm). Every phase drives one slicer clock, the demux's flop or its matching dummy, and about 20 fF of wire, so the eight loads are equal.

| Phase | Ring node | Use |
|---|---|---|
| ph0 | n0 | data slicer 0, demux |
| ph1 | p1 | edge slicer 0, dummy |
| ph2 | n2 | data slicer 1, demux |
| ph3 | p3 | edge slicer 1, dummy |
| ph4 | p0 | data slicer 2, demux |
| ph5 | n1 | edge slicer 2, dummy |
| ph6 | p2 | data slicer 3, demux |
| ph7 | n3 | edge slicer 3, dummy |

## Ports

| Port | Direction | Function |
|---|---|---|
| iin | input | NMOS diode, the idac sources the ring current into it |
| kick | input | 1 holds the start-up kick |
| b0..b3 | input | band code, b3 is the MSB, a higher code is faster |
| ph0..ph7 | output | full-swing phases, ph(k+1) rises one eighth of a period after ph(k) |
| vdd, vss | supply | 1.2 V and ground |

## Ring bench

The ring bench (`tools/ring_bench.py`) runs the ring and the idac with the bias block, eight slicers and the demux as loads, from a supply ramp with no initial conditions. Kick, reset, band and code bits reach the blocks through sg13g2_buf_1 cells from PWL sources. After the start-up the ring runs at band 8 and code 512, then every band at codes 0, 342, 512, 682 and 1023 in one transient, with 3 ns to settle and 4 ns to measure each point. The idac current is read through a 0 V source between iout and iin.

| Figure | Meaning |
|---|---|
| coverage_pct | share of 450 to 550 MHz inside the union of the bands' ranges from code 0 to code 1023 |
| f_max_mhz, f_min_mhz | highest and lowest frequency over bands and codes |
| f_mid_mhz | band 8 at code 512 |
| spacing_spread_ps | largest minus smallest of the eight phase spacings at band 8, code 512 |
| duty_min_pct, duty_max_pct | duty cycle of the eight phases there |
| edge_max_ps | slowest 10 to 90% edge of the eight phases there (sampled at 25 ps, an upper bound) |
| slope_band_N | d ln f / d ln I between codes 342 and 682 (±5% of the current) |
| band_step_max_pct, band_step_min_pct | spacing of neighbouring bands at code 512 |
| band_N_low_mhz, band_N_mid_mhz, band_N_high_mhz | band N at codes 0, 512 and 1023 |
| dac_span_low_pct, dac_span_high_pct | idac current at codes 0 and 1023 against code 512 |
| power_mw | ring with buffers plus idac, interpolated to 500 MHz between bands at code 512 |

## Results

Figures from `signoff sim signoff/gauro.toml ring --corner typ` (typical) and `signoff sim signoff/gauro.toml ring --corner slow,fast` (slow and fast), on the schematics of ring, idac, bias, slicer and demux.

| Figure | typ | slow | fast |
|---|---|---|---|
| coverage_pct | 100 | 100 | 100 |
| f_min_mhz to f_max_mhz | 328 to 666 | 321 to 650 | 328 to 652 |
| f_mid_mhz (band 8, code 512) | 461 | 450 | 456 |
| band_step_max_pct | 5.3 | 5.8 | 4.7 |
| slope_band_N | 0.945 to 1.001 | 0.819 to 0.912 | 1.028 to 1.069 |
| spacing_spread_ps | 0.09 | 0.34 | 0.82 |
| edge_max_ps (upper bound, not resolved) | 74 | 98 | 61 |
| dac_span_low_pct, dac_span_high_pct | 15.1, 16.1 | 15.0, 15.8 | 15.0, 16.6 |
| power_mw | 1.65 | 1.44 | 1.91 |

The union of the bands covers 450 to 550 MHz at every corner. The slope d ln f / d ln I stays within 0.9 to 1.1 at typical and fast but falls to 0.82 to 0.91 at the slow corner, where the starving devices leave less headroom to the stage switches, so the constant relative gain holds only to about 10% there. The slope is taken between codes 342 and 682, across the idac's non-monotonic step at code 512 (see the idac page).

The bands at code 512 span a ratio of only 1.6, short of the 340 to 760 MHz aim, and band bit b0 moves the frequency by only about 1%, so neighbouring bands are uneven. The slopes alternate between even and odd bands (about 0.99 and 0.95) because odd bands step their codes downward and the bias has not fully settled within 3 ns. The 10 to 90% edge time is not resolved at the 25 ps step of the bench, so the 50 ps edge budget is unverified.

The bench takes far longer than its aim of about three CPU minutes a corner, because about 1000 transistors are simulated over 610 ns at 25 ps steps (about 30 CPU minutes at the typical corner). Its time-out is 90 minutes.
