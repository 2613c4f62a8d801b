# Start of the loaded anchor

The ring table's anchor with the lane's loads (the lane's circuit at the band and code nearest the lock, on the idac itself) ran 16 ns from the running pattern and was measured from 12 to 16 ns. To find whether it could run shorter, the same run at typ (band 8, code 463, range 4, schematic idac, bias, slicers and demux, extracted ring) was made for 28 ns, once from the running pattern and once from the ring's state at the last rising edge of ph0 in the anchor's own unloaded run on the ideal idac. Both runs were made with the table's deck and tolerances.

| Window | from the running pattern | from the unloaded run's state |
|---|---|---|
| 6 to 10 ns | 500.693 MHz | 500.061 MHz |
| 8 to 12 ns | 500.372 MHz | 500.111 MHz |
| 12 to 16 ns | 500.166 MHz | 500.076 MHz |
| 6 to 12 ns | 500.532 MHz | 500.086 MHz |
| 16 to 28 ns | 500.089 MHz | 500.078 MHz |

## Cause

Both starts end within 22 ppm of each other from 16 to 28 ns, but the start from the running pattern still read 154 ppm above its own later mean in the window that the table used, so the anchored table ran fast by about that much near the lock at typ. The lane's own snapshot of the ring is measured from 16 to 24 ns, where both starts agree. The idac and the loads (the ctle, slicers and demux from their operating point with the ring's nodes held at the running pattern) take longer than 12 ns to settle. Windows of 4 ns also move by up to about 60 ppm from one to the next after the start has settled, because the data at the pads beats against the ring.

## Fix

The anchor's unloaded run now keeps the ring's state at its last rising edge of ph0, and the loaded run starts from it. It runs 12 ns and is measured from 6 to 12 ns, which read 17 ppm above the mean from 16 to 28 ns at typ in the runs above and costs a quarter less than the 16 ns run. The slow and fast corners were not run for 28 ns.
