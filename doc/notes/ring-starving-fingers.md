# Starving fingers overflowed the half stage

When the ring was retuned to 20 stage and 5 latch starving units, the layout drew the latch's units and the stage's as two devices side by side, 0.88 µm a finger with a 0.5 µm gap between them. The row then needed about 23.6 µm in a half stage of 21.5 µm, so the stage's fingers ran into the next half. DRC reported contacts on gate poly over activ, poly, contact and metal 1 spacing, and LVS found 4 NMOS and 3 PMOS short, where the rows of neighbouring halves overlapped.

## Fix

The latch's and the stage's fingers share one diffusion, because both have the same gate and source. The stage's even group comes first in the cell and the latch's odd group ends on the last drain, so no drain is shared, and the cell is reversed to put the latch's fingers at the core beside the latch inverter. The row starts 0.35 µm into the gap at the core, and the half grew from 21.5 to 21.6 µm.

Two changes offset the wider block. The node now lands on the lower top metal strip of the band plates, which shortens its metal 3 column by 3.3 µm, and the lower of the two tracks that take a stage's links to the other row sits 2 µm below the other instead of 1 µm, which cuts the coupling between the stage's two nodes. The phase lines now end just past the last buffer's tap instead of running the full width.

Extracted with `signoff run signoff/ring.toml` (drc, lvs and pex) on the layout of commit 34b632e, each ring node carries 21.56 to 21.96 fF, against 21.70 to 22.30 fF for the 16 and 4 unit layout extracted the same way (a layout that no commit holds, in a run folder outside the project that was not kept), and each phase line 10.97 to 11.22 fF, against 12.04 to 12.28 fF. The block is 10053 µm².
