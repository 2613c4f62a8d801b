# Eye over aggressor phases and PRBS15

The eye bench (`benches/eye_bench.py`, bench eye of `signoff/gauro.toml`) is run at the slow corner on the schematics of rx_term, ctle, bias and slicer. An aggressor's phase is where its edges sit after the victim's at the transmitter, in fractions of a UI, and the three pairs of the package trace have equal delay. Every run is `signoff sim signoff/gauro.toml eye --corner slow -j 1` with the bench's parameters given by `--at`, and its CPU time is the user and system time of that whole command. Width and height are at the CTLE output, from the transistor runs.

## Aggressor phases

Written from the captures of `make eye-phases` on the working tree of commit 295be52 with uncommitted changes, then of commit 9c1f576 with uncommitted changes.

| Aggressor 1 (UI) | Aggressor 2 (UI) | Width (UI) | Height (mV) | Result | CPU s |
|---|---|---|---|---|---|
| 0 | 0 | 0.8047 | 608.4 | holds | 131 |
| 0 | 0.25 | 0.8047 | 594.3 | holds | 130 |
| 0 | 0.5 | 0.8125 | 591.9 | holds | 135 |
| 0 | 0.75 | 0.8125 | 588.2 | holds | 101 |
| 0.25 | 0 | 0.8203 | 607.5 | holds | 102 |
| 0.25 | 0.25 | 0.8281 | 595 | holds | 108 |
| 0.25 | 0.5 | 0.8281 | 586.3 | holds | 94 |
| 0.25 | 0.75 | 0.8281 | 573.9 | holds | 104 |
| 0.5 | 0 | 0.8281 | 602.7 | holds | 96 |
| 0.5 | 0.25 | 0.8281 | 592.6 | holds | 120 |
| 0.5 | 0.5 | 0.8203 | 577.7 | holds | 125 |
| 0.5 | 0.75 | 0.8203 | 581.3 | holds | 114 |
| 0.75 | 0 | 0.8203 | 609.8 | holds | 112 |
| 0.75 | 0.25 | 0.8281 | 596.9 | holds | 119 |
| 0.75 | 0.5 | 0.8203 | 593 | holds | 118 |
| 0.75 | 0.75 | 0.8203 | 603.3 | holds | 102 |

The worst pair is aggressor 1 at 0 UI and aggressor 2 at 0.25 UI, with 0.8047 UI and 594.3 mV. It is the run with the smallest margin, the lesser of the width over 0.4 UI (ctle_eye_width) and the height over 90 mV (ctle_eye_height). The narrowest eye is 0.8047 UI at 0 and 0 UI, the lowest 573.9 mV at 0.25 and 0.75 UI. The 16 runs took 1812 CPU s. The captures give no load average of the machine.

The eye bench runs by default at 0 and 0.25 UI (AGGRESSOR_PHASES in benches/eye_bench.py), which is the worst pair of this sweep.

## PRBS15

Written from the captures of `make eye-prbs15` on the working tree of commit 9c1f576 with uncommitted changes, then of commit da2246f with uncommitted changes, then of commit 9a10674 with uncommitted changes. Each run sends 940 bits of PRBS15, starting at the given bit of the sequence from the all-ones state, and judges all but the first 8.

| First bit | Bits judged | Aggressor phases (UI) | Width (UI) | Height (mV) | Result | CPU s |
|---|---|---|---|---|---|---|
| 0 | 932 | 0 and 0.25 | 0.7812 | 560.8 | holds | 786 |
| 930 | 932 | 0 and 0.25 | 0.7891 | 558.4 | holds | 772 |
| 1860 | 932 | 0 and 0.25 | 0.7812 | 547.3 | holds | 681 |
| 2790 | 932 | 0 and 0.25 | 0.7812 | 572.6 | holds | 613 |
| 3720 | 932 | 0 and 0.25 | 0.7891 | 563.5 | holds | 704 |
| 4650 | 932 | 0 and 0.25 | 0.7812 | 552.8 | holds | 743 |

Over the 6 runs (5592 bits judged, 4299 CPU s) the PRBS15 eye is 0.7812 UI wide (run from bit 0) and 547.3 mV high (run from bit 1860). The captures give no load average of the machine.
