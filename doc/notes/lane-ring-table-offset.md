# Ring table against the lane's ring

The first run of the whole lane bench at the typical corner (`signoff sim signoff/gauro.toml lane --corner typ`, schematic, the committed idac and the ring with its enable) failed its phase test with every bit correct. The model locked at band 14 with the code register at 440 and the integral at 437.5 codes, and its ring table gives 500.71 MHz at code 440. The lane's snapshot of the free ring ran at 501.27 MHz there, 1380 ppm faster than the table.

The lane started 0.049 UI early against an aim of 0.054 UI early, and the loop voted early on all 28 updates. The code sat at 435 and 436, the integral minus the kick of two LSB (about 920 ppm), which still left the ring about 340 ppm faster than the far end, so the samplers drifted early at about 0.0055 UI an update to 0.234 UI. The mean error of the last eight updates was −0.214 UI against a limit of 0.091 UI (half the model's dither of 0.143 UIpp plus 0.02 UI). All 387 compared bits were correct, the eye at the CTLE output was 0.797 UI wide against the model's 0.813 UI, and the energy was 2.76 pJ/bit.

The table is built from the idac's DC current at each code and the ring's frequency against its current, and it must agree with the lane's ring to well within the kick, or the start state that the model hands over cannot be held. Until it does, the lane stage's figure ring_f_snapshot_error_ppm shows the offset at the start code.

In the CI run that followed, the offset was 1382 ppm at typ (band 14, code 440), 806 ppm at slow (band 14) and 905 ppm at fast, where the lane still held its phase. The table runs every band at mid-scale code only, takes codes 0 and 1023 in bands 0, 8 and 15 alone, and interpolates the other bands' curves between them, so a start at band 14 far from code 512 leans on the interpolation. That the interpolation is the main part of the offset has not been tested yet: the next step is a run of the table's own deck at the start band and code, compared with the lane's snapshot at the same point.
