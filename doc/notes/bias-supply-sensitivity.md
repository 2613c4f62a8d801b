# Ring supply sensitivity at a fixed current

The ring at band 8 and code 512 moved +540 ppm/mV at typ with the old bias block, whose constant-gm current alone moved +680 to +890 ppm/mV with the supply through its uncascoded mirrors. The new reference moves +90 to +290 ppm/mV at the three corners, but the ring alone, on an ideal current, already moves more than 200 ppm/mV at the slow and fast corners, so the supply limit cannot be met there from the bias block.

## Cause

Hand runs of ngspice on the extracted ring with an ideal 104 µA into iin (band 8, no loads, all supplies moved together by ±30 mV, deck of `tools/ring_table.py` with `ideal`, runs not kept, which no committed target makes again):

| Corner | −40 °C | 27 °C | 105 °C |
|---|---|---|---|
| tt, typ passives, 1.2 V | −61 ppm/mV | −169 ppm/mV | −326 ppm/mV |
| ss, wcs passives, 1.14 V | +307 ppm/mV | +265 ppm/mV | +204 ppm/mV |
| ff, bcs passives, 1.26 V | −529 ppm/mV | −627 ppm/mV | −738 ppm/mV |

The sign differs between ss and ff, so a reference current that follows the supply can help one corner only by hurting the other. The reference is therefore built to move as little as it can. Its own iref moves +140 ppm/mV at typ, +200 to +290 at slow and +90 to +100 at fast, in the bias block's DC operating point with the idac diode's stand-in (25 units of 4 µm / 0.5 µm) at iref. Most of what remains comes from the VGS/R loop, whose iref copies xr1, whose current comes from xr4 with its drain moving one for one with the supply. A PMOS cascode on xr3 and xr4 brought it to about +30 ppm/mV at typ, but with those cascodes the block found no DC operating point at tt and −40 °C and collapsed at ss, 1.11 V and −40 °C, where dr leaves no headroom for two PMOS devices, so they were taken out.

## Fix

The bias side is cascoded and its cascode gates do not follow the supply. The ring's own coefficient is a property of the ring. At typ the ring bench gives 113.8 ppm/mV (`signoff sim signoff/gauro.toml ring --corner typ`), within the limit. At slow and fast the limit cannot be met from the bias block, and ring_supply is listed there until the ring's own coefficient is reduced.
