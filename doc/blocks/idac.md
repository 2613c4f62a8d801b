# Idac

The idac sets the one current that every starving device of the ring mirrors. It is a 10-bit PMOS current-steering DAC on top of a fixed offset current, so that iout spans about ±15% around its mid-scale value and one LSB is about 300 ppm of the mid-scale current.

## Design

A PMOS diode of 25 units takes the 50 µA that the bias block sinks at iref, so one unit (1 µm by 0.5 µm) carries 2 µA. Every current of the cell comes from a group of these units on the one gate pb, and every group has its drain held at the same voltage by a cascode on a common gate vm.

| Part | Source | Current | LSB |
|---|---|---|---|
| offset | 44 units | 88 µA | 2816 |
| segments c9..c7 | 7 cells of 2 units, thermometer coded | 4 µA each | 128 each |
| mid bits c6..c4 | 2 units split eight ways, 4, 2 and 1 parts | 2, 1, 0.5 µA | 64, 32, 16 |
| fine bits c3..c0 | the eighth part split sixteen ways, 8, 4, 2 and 1 parts | 250 to 31 nA | 8 to 1 |

The binary part is a copy of one segment that is divided, not mirrored. Two units (xbin) drive node mn, where eight identical split devices (0.5 µm / 2 µm) share source and gate. Four, two and one of them are bits c6, c5 and c4. The eighth drives node fn, where sixteen identical fine devices (4 µm / 0.5 µm) share source and gate. Eight, four, two and one of them are bits c3 to c0, and the sixteenth is dumped to vss. Devices that share source, gate and length divide a current by their count in weak and in strong inversion alike, so the binary weights do not depend on a threshold, on the weak-inversion slope or on corner.

Each segment takes its current through a cascode of the same eight split devices, and the reference and the offset through cascodes at the same density (1 µm / 1 µm a unit). The drain of every 2 µA unit then sits at the voltage of mn, about 0.12 V below vdd, whatever the code and the voltage at iout, so a segment and the binary part carry equal currents and the step at a segment boundary is one LSB.

The cascode gate vm comes from the reference leg itself. The 25-unit diode drives its cascode, and the current leaves through two rppd resistors in series (xrshift, about 2.9 kΩ, and xrfine, about 1 kΩ) into the bias block at iref. The drop across xrshift sets how far vm sits below pb and with it the drain voltage of the units. The fine devices take their gate from iref, the drop of xrfine lower, which keeps the device feeding fn saturated. That device still sees about 0.3 V less across it than the other split devices and is drawn 1% wider (0.505 µm) to make up for it.

Each current cell is steered by a pair of PMOS switches either to iout or to vss, so the cells keep their current and the output moves without a glitch from a cell that restarts. The top three bits drive seven segments through a thermometer decoder built from transistors inside the cell (NOR3, NOR2, AOI21, inverter, OAI21, NAND2 and NAND3 followed by inverters). Segment k is on when the 3-bit value of c9..c7 is at least k, so the upper part of the DAC is monotonic by construction.

With the offset of 22 segments the mid-scale code 512 gives 26 segments (104 µA). Code 0 gives 88 µA (−15.4%) and code 1023 gives 120 µA (+15.3%). One LSB is 31.25 nA, 300 ppm of the mid-scale current.

## Schematic

Units (u) are 1 µm / 0.5 µm with gates on pb. Split devices (s) are 0.5 µm / 2 µm and cascodes of the reference and the offset are 1 µm / 1 µm, all with gates on vm. Fine devices (f) are 4 µm / 0.5 µm with gates on iref.

```
            vdd                vdd                vdd                     vdd
             |                  |                  |                       |
         xref 25u         xoffset 44u      xseg1..7 2u each             xbin 2u
             | rx               | ox               | sx1..7                | mn
         xrefc 25          xoffc 44         xsegc1..7 8s each      +-------+-------+---------+
             |                  |                  | sd1..7        |       |       |         |
   pb -------+                 iout        xsegon -> iout      xmid6 4s  xmid5 2s xmid4 1s  xmidrest 1s
             |                              xsegoff -> vss       bd6     bd5      bd4        | fn
     xrshift 2.9 kohm                                                          +-----+-----+-----+-----+
             |                                                                 |     |     |     |     |
   vm -------+  (cascode and split gates)                                     8f    4f    2f    1f    1f
             |                                                                bd3   bd2   bd1   bd0   vss
     xrfine 1 kohm
             |
   iref -----+  (fine gates, bias block sinks 50 uA)

bd0..bd6 each go through xbiton to iout when the bit is set and through xbitoff to vss when it is clear.
```

## Ports

| Port | Direction | Function |
|---|---|---|
| c0..c9 | input | DAC code, c9 is the MSB, full-swing CMOS from kit standard cells |
| iout | output | current sourced into the ring's NMOS diode at iin |
| iref | input | the bias block sinks 50 µA here, through the resistors from the PMOS diode |
| vdd, vss | supply | 1.2 V and ground |

## Results

`tools/idac_sweep.py` writes a deck with the idac, the bias block (ictle held at 0.6 V) and a stand-in for the ring's diode (eight NMOS units of 1 µm / 0.5 µm), steps through all 1024 codes with one operating point each and prints the figures below. DNL is taken against the LSB between codes 0 and 1023. Inside the signoff flow it reads the corner from SIGNOFF_HEADER and the cells from SIGNOFF_NETLIST. Outside it, the kit root and the netlists are given on the command line:

```
python3 tools/idac_sweep.py --pdk-root $PDK_ROOT --corner slow --cells cells/idac.sp cells/bias.sp --dir build/idac_slow
```

The table was made with that command at each corner, with iout into the diode. The supply figure is the idac's own supply at code 512, including the reference leg.

| Corner | DNL min (LSB, code) | DNL max (LSB, code) | Code 0 | Code 512 | Code 1023 | LSB | Supply |
|---|---|---|---|---|---|---|---|
| typ (tt, 1.2 V, 27 °C) | −0.07 (960) | +0.15 (112) | 88.8 µA (−15.8%) | 105.5 µA | 122.2 µA (+15.8%) | 309 ppm | 0.21 mW |
| slow (ss, 1.14 V, 105 °C, wcs) | −0.38 (64) | +0.11 (896) | 89.5 µA (−15.7%) | 106.2 µA | 122.9 µA (+15.7%) | 307 ppm | 0.20 mW |
| fast (ff, 1.26 V, −40 °C, bcs) | −0.04 (8) | +0.38 (1008) | 88.7 µA (−15.9%) | 105.5 µA | 122.3 µA (+15.9%) | 311 ppm | 0.22 mW |

Every one-code step is positive at the three corners. The smallest step is 20 nA, at the slow corner. The remaining errors sit at the carries of the binary part (codes 8, 16, 64 and their repeats), where the split devices see different drain voltages. The segment boundaries are within ±0.12 LSB.

A code step must settle to within 1 LSB well inside one 125 MHz update (8 ns). SETTLING_TEXT

## Limits of the design

The offset and the DAC share the one reference, so iout follows the bias block's current over corners and temperature. The gain of the DAC is set by the ratio of unit counts and holds to about 1% over corners.

The compliance of iout is set by the fine devices, which need about 0.1 V between fn and iout to stay saturated at 105 °C. fn sits near 0.79 V at typical, 0.66 V at slow and 0.91 V at fast. COMPLIANCE_TEXT

Monotonicity in the presence of mismatch has not been simulated. The split devices are the smallest matched devices of the cell, and their area (1 µm²) sets the random error of the mid bits.
