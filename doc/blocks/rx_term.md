# Receiver termination

Each pad carries a MIM capacitor of about 200 fF that stands for the pad plate, because the kit's bondpad model is empty, and the kit's smallest ESD diode pair (diodevdd_2kv to vdd, diodevss_2kv to vss). A 50 Ω rppd resistor from each pad to vtt terminates the line. The line is DC coupled, so the transmitter's common mode of 0.80 V sets the pad level, and vtt only has to match it. An rppd divider of 2.4 kΩ over 4.8 kΩ gives 0.80 V at 1.2 V and is decoupled by two MIM capacitors of about 2 pF each.

The CTLE's gates are reached through about 50 Ω of rppd from each pad (inp, inn). The resistor carries only the gates' charging current, so it does not change the termination, and it separates the core from the pad during a discharge.

## Ports

| Port | Direction | Meaning |
|---|---|---|
| padp, padn | in | pads, to the package |
| inp, inn | out | pad nodes behind the ESD and the series resistor, to the CTLE |
| vtt | out | termination voltage, also the CTLE's gate level during calibration |
| vdd, vss | supply | |

## Devices

| Device | Size | Reason |
|---|---|---|
| xcpadp, xcpadn | cmim 11.5 µm × 11.5 µm, about 200 fF | stands for the pad plate |
| xesdp_up, xesdn_up | diodevdd_2kv | clamp to vdd, about 30 fF at zero bias. The 4 kV diode would double that. |
| xesdp_dn, xesdn_dn | diodevss_2kv | clamp to vss, as above |
| xrtp, xrtn | rppd 10 µm × 1.65 µm, 50 Ω | termination, wide for the line current and a low share of contact resistance |
| xrsp, xrsn | rppd 4 µm × 0.5 µm, 50 Ω | separation of the CTLE gates from the pads |
| xrvtop, xrvbot | rppd 1 µm × 9.2 µm and × 18.4 µm, 2.4 kΩ and 4.8 kΩ | vtt at two thirds of vdd for 0.2 mW |
| xcvtt1, xcvtt2 | cmim 36 µm × 36 µm, about 2 pF each | hold vtt under common-mode crosstalk |

Wire loads of 10 fF are placed on inp and inn and 20 fF on vtt.

## Figures

These come from the eye bench (`benches/eye_bench.py`, run by `signoff sim signoff/gauro.toml eye --corner C` on the schematic), with the bench transmitter's common mode of 0.80 V on the line.

| Figure | typ | slow | fast |
|---|---|---|---|
| vtt | 0.800 V | 0.799 V | 0.801 V |
| divider power | 0.20 mW | 0.14 mW | 0.27 mW |

With the line connected, vtt follows the transmitter's common mode, because the 25 Ω of the two terminations in parallel is far below the divider's 1.6 kΩ. Without a transmitter, vtt is two thirds of vdd (0.76 V at 1.14 V). The resistors' values were checked in an operating-point run at typical (49.9 Ω for the termination and for the series resistors).
