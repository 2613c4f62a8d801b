# Bias

The bias block holds three references, each with its own start-up. A VGS/R loop in moderate inversion and a cascoded constant-gm core together sink about 53 µA at iref out of the idac's PMOS diode. A second VGS/R loop, in strong inversion, sources 100 µA at ictle into the CTLE's tail diode and is unchanged from the first lane.

## idac reference

The ring's frequency at a fixed current rises with temperature (7.3 % from −40 to 105 °C at tt on an ideal current), so the idac's reference must fall with temperature instead of holding still. A constant-gm current (1/(µR²)) rises about 90 % over that range and on its own moved the ring +0.30 %/K. A VGS/R current whose device runs in moderate inversion falls, because its VGS drops about 0.5 mV/K (0.36 to 0.29 V from −40 to 105 °C at tt) while the rppd resistor rises 170 ppm/K, and the width of that device sets how steeply it falls. iref is the sum of the two at their output drains, about 93 % VGS/R and 7 % constant-gm at 27 °C. The weighting and the width of xr1 balance the slow corner, where the ring rises most, against the fast corner, where the VGS/R current falls away above 27 °C. No weighting meets the 6 % limit at both (see the note "Idac reference drift over temperature").

The constant-gm core (K = 4, a 4.7 kΩ rppd resistor, 18 µA a branch) has NMOS and PMOS cascodes on both branches, with each mirror's reference taken as a low-voltage cascode diode, because the current of a beta multiplier follows an error in its mirror ratio one for one. The VGS/R loop forces the VGS of xr1 across a 26 kΩ rppd resistor through the follower xr2 and runs at 13 µA. iref copies xr1 (nine units) and the core's xm1 (0.2 of it) into one node, ox, which a cascode holds at 0.18 to 0.23 V while iref moves one for one with the supply through the idac's diode. The thermal and flicker noise of the VGS/R loop's devices is about 80 % of the noise at the ring's input at 1 MHz without a filter, so the idac copies its diode through a low-pass near 16 kHz (idac page, note "Ring control-current noise").

The NMOS cascode gate vcn is one cascode VGS above a node that a triode device (xbn3) holds near the drains of the mirror units, so the core's NMOS units and both output units sit at nearly the same drain voltage (xr1 itself sits at dr, near 0.6 V, which leaves the VGS/R part of iref about 13 % below nine copies of xr1's current). vcn takes its current from the VGS/R loop, which starts on its own injector, and the core then starts on its own injector. The PMOS cascode gate vcp is a narrow PMOS diode fed by a long NMOS whose gate is tied to vdd, outside any loop. MIM capacitors damp both loops: 150 fF on each gate node of the core, and 3.7 pF on dr, which makes dr the dominant pole of the VGS/R loop against the 1 pF of output gates on ar.

## ctle reference

The CTLE's current is a voltage over an rppd resistor, so the drop across the CTLE's rppd loads does not follow the resistor corner, and the fall of the threshold voltage at high temperature offsets the lower supply of the slow corner. The CTLE output common mode then stays between 0.80 and 0.83 V at the three corners, where the constant-gm current alone gave 0.76 to 0.97 V.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| ictle | out | sources 100 µA (PMOS drain) into the CTLE's NMOS diode |
| iref | out | sinks about 53 µA at typ (cascoded NMOS drain) from the idac's PMOS diode |
| vdd, vss | supply | |

## Devices

| Device | Size | Reason |
|---|---|---|
| xm1 | 4 × 2 µm / 2 µm | four units of 4.5 µA in the constant-gm core, long for matching |
| xm2 | 16 × 2 µm / 2 µm | K = 4 makes gm of xm1 equal to 1 / Rb |
| xrb | rppd 1 µm × 18 µm, 4.7 kΩ | sets 18 µA in the core |
| xm3, xm4 | 4 × 4 µm / 1 µm PMOS | mirror of the core |
| xm1c, xm2c | 4 × 8 µm / 2 µm | NMOS cascodes of the core, xm1's gate taken from xm1c's drain |
| xm3c, xm4c | 4 × 4 µm / 0.5 µm PMOS | PMOS cascodes of the core, xm4's gate taken from xm4c's drain |
| xcn, xcp | MIM 10 µm × 10 µm | about 150 fF on nb and pb, damp the cascoded core |
| xms1 to xms3 | 2 µm / 0.5 µm, 0.5 µm / 10 µm PMOS, 1 µm / 0.13 µm | start-up of the core |
| xr1 | 2 × 4.5 µm / 2 µm | the VGS of the idac loop, near 0.33 V at 13 µA, its width sets the temperature slope |
| xr2 | 32 µm / 0.5 µm | follower, wide for a small VGS so that xr4 stays in saturation at ss and 1.11 V |
| xrr | rppd 0.5 µm × 50 µm, 26 kΩ | 13 µA in the loop |
| xr3, xr4 | 32 µm / 4 µm PMOS | mirror of the loop, long because iref copies xr1, whose current comes from xr4 |
| xcr | MIM 50 µm × 50 µm | about 3.7 pF, dominant pole of the loop |
| xrs1 to xrs3 | 4.5 µm / 2 µm, 0.5 µm / 10 µm PMOS, 1 µm / 0.13 µm | start-up of the loop, the sense device one unit of xr1 |
| xbn1, xbn1c | 8 µm / 4 µm, 4 µm / 0.5 µm PMOS | about 3 µA from the loop into the vcn stack, cascoded at vcp |
| xbn2 | 8 µm / 2 µm | one cascode unit, vcn one cascode VGS above bnq |
| xbn3 | 1 µm / 2 µm | in triode, holds bnq and so the drains under every NMOS cascode at 0.18 to 0.23 V |
| xbp1, xbp2 | 1 µm / 3 µm PMOS, 0.5 µm / 30 µm | vcp about 0.2 V below the gates of xm3 and xm4, about 2 µA |
| xog | 1.6 µm / 2 µm | 0.2 of xm1, the constant-gm part of iref |
| xov | 9 × 4.5 µm / 2 µm | nine units of xr1, the VGS/R part of iref |
| xoc | 10 × 8 µm / 2 µm | output cascode at vcn |
| xmv1 | 2 µm / 1 µm | the CTLE's reference VGS at 25 µA, narrow for strong inversion, where the common mode of the CTLE comes out flattest |
| xmv2 | 8 µm / 0.5 µm | follower that forces VGS of xmv1 across xrv |
| xrv | rppd 0.5 µm × 34 µm, 17.4 kΩ | 25 µA in the loop |
| xmv3, xmv4 | 4 µm / 1 µm PMOS | mirror of the loop |
| xmoc | 16 µm / 1 µm PMOS | four units of xmv3, the ictle output |
| xmvs1 to xmvs3 | 1 µm / 0.5 µm, 0.5 µm / 10 µm PMOS, 1 µm / 0.13 µm | start-up of the CTLE loop |

Each start-up has a weak pull-up that raises a node which turns on an injector from the PMOS gate into the NMOS gate while its loop is off. Once the loop runs, a copy of its NMOS pulls that node low. Wire loads of 5 fF are placed on the gate nodes and 10 fF on ar.

## Figures

The ring bench, `signoff sim signoff/gauro.toml ring --corner typ` (extracted ring with the idac, bias, slicers and demux from their schematics as its loads, range 4, band 8, code 512), gives ring.drift_temp_pct 2.97 % (491.4, 506.5 and 499.3 MHz at −40, 27 and 105 °C) and ring.supply_ppm_per_mv 113.8 (−113.8 ppm/mV with its sign) at typ, with the working tree's idac as it stood when the run started (checksum ddc39df7, not yet committed). It keeps range 4 at typ, where band 8 at code 512 runs 505.7 MHz. At fast the same bench prints no drift figures, and at slow it stopped in its range probes before the drift runs (the probe at range 7, about 193 µA from an ideal source, has no two rising edges in its window), so the other corners' figures are those of the hand runs below.

The further figures below come from hand runs of ngspice 45 outside the project's benches, on the schematic of the bias block and the idac and on the extracted ring (build/extracted/ring_merged.spice), with the kit's corner libraries and no mismatch. The ring runs use the deck of `tools/ring_table.py` (`deck(...)` with `loads=False`, so without the slicers and demux): band 8, code 512, range 4, 5 ns from the running pattern, frequency from the phase edges over the last 3.5 ns, `xtrtol` 7 as in the ring table. Spread is (largest − smallest) over the value at 27 °C, over −40, 27 and 105 °C at the corner's supply, and the supply figure moves every supply together by ±30 mV at the temperature given, as ring.drift_temp_pct and ring.supply_ppm_per_mv define them. The idac is the working tree's cascoded idac of 21 December 2026 (not yet committed, file checksum 12fcbee5) and, in the last two columns, the idac of commit dae7f3b.

| Process, passives, supply | f at −40, 27, 105 °C (MHz) | Spread | Supply (ppm/mV) | Spread, dae7f3b | Supply, dae7f3b |
|---|---|---|---|---|---|
| tt, typ, 1.2 V | 495.7, 511.8, 506.3 | 3.1 % | −84 at 27 °C | 4.1 % | +45 |
| ss, wcs, 1.14 V | 427.5, 448.5, 459.7 | 7.2 % | +283 at 105 °C, +456 at −40 °C | 11.1 % | +410, +838 |
| ff, bcs, 1.26 V | 540.9, 542.2, 509.7 | 6.005 % | −414 at −40 °C, −678 at 105 °C | 5.3 % | −266, −574 |
| ff, bcs, 1.14 V | 559.1, 569.6, 545.6 | 4.2 % | −445 at 105 °C | 3.1 % | −330 |
| ss, bcs, 1.14 V | 542.5, 568.4, 582.9 | 7.1 % | +1315 at −40 °C | 11.9 % | +1826 |
| ff, wcs, 1.26 V | 409.0, 403.2, 368.3 | 10.1 % | −522 at −40 °C | 9.1 % | −376 |

The limits are 6 % and 200 ppm/mV. With the working tree's idac the spread is within 6 % at typ and at ff with bcs passives and 1.14 V, and just over it at fast, and the supply figure is within 200 ppm/mV at typ only. The ring alone on an ideal current moves −169 ppm/mV at typ, +204 to +307 at slow and −529 to −738 at fast, so the supply figure at slow and fast belongs to the ring (see the note "Ring supply sensitivity at a fixed current"), and the spread at slow and at ss with bcs passives is the balance described in the note "Idac reference drift over temperature". At ss, bcs passives and −40 °C the reference itself loses headroom at 1.11 V (below).

iref in the block's DC operating point, with a 25-unit 4 µm / 0.5 µm PMOS diode standing in for the idac's diode and the CTLE's 24 µm / 0.5 µm NMOS diode on ictle. The supply figure moves vdd by ±30 mV.

| Process, passives, supply | iref at −40, 27, 105 °C (µA) | iref supply (ppm/mV) at −40, 27, 105 °C |
|---|---|---|
| tt, typ, 1.2 V | 53.9, 53.5, 50.8 | +91, +90, +100 |
| ss, wcs, 1.14 V | 52.0, 52.1, 50.3 | +181, +139, +137 |
| ff, bcs, 1.26 V | 55.9, 55.0, 51.1 | +67, +67, +78 |
| ff, bcs, 1.14 V | 55.4, 54.5, 50.5 | +89, +92, +109 |
| ss, bcs, 1.14 V | 66.6, 67.5, 66.1 | +1160, +270, +183 |
| ff, wcs, 1.26 V | 43.3, 42.0, 38.0 | +65, +62, +70 |

iref spans 38.0 to 67.5 µA (1.78:1) over these points. The constant-gm current alone gave 2.74:1 at the idac's output over the crossings. Of the 53.5 µA at typ, 49.9 µA comes from xov and 3.8 µA from xog. At ss, bcs passives and −40 °C, xr3 needs 0.70 V, which leaves xr2 with almost no drain-source voltage at 1.11 V, so iref moves +1160 ppm/mV there.

| Figure | typ | slow | fast |
|---|---|---|---|
| ictle | 101.8 µA | 78.9 µA | 125.2 µA |
| iref | 53.5 µA | 50.3 µA | 55.9 µA |
| supply power, block alone | 0.26 mW | 0.21 mW | 0.33 mW |

The power row counts the block's own supply in the same DC operating point, which includes the 100 µA sourced at ictle but not the iref that the idac's supply delivers. Every reference starts from a supply ramp of 10 ns and of 1 µs, with no initial conditions, at tt, typ, 1.2 V and 27 °C, at ss, wcs, 1.14 V and at ff, bcs, 1.26 V at −40 and 105 °C, and at the three other crossings (ff, bcs, 1.14 V, 105 °C; ss, bcs, 1.14 V, −40 °C; ff, wcs, 1.26 V, −40 °C). In each 4 µs run iref and ictle hold within 0.3 % and 0.5 % of their DC values from 2 µs to the end.

The CTLE's eye at slow with this block (`signoff sim signoff/gauro.toml eye --corner slow`, schematic) is 0.83 UI wide and 602 mV high, with the CTLE output common mode at 0.80 V, as before, and the bench counts 0.21 mW for the bias block.

## Design notes

- "Idac reference drift over temperature": the three attempts at the weighting, and why 6 % is not met at slow.
- "Ring supply sensitivity at a fixed current": the ring's own supply coefficient.
- "Cascoded bias loops: operating point, ringing and start-up": the failures met while cascoding the block.
