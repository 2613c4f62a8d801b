# Slicer offset and the transient tolerance

The slicer's flip point depends on how exactly ngspice integrates the discharge of xp and xn before the latch regenerates. Typical sample 1 of the offset bench was run with trtol set to 1, 7 (ngspice's default), 10 and 15 and nothing else changed. The trim search ended at code 37 in every run, and the ctle output at zero input moved by 0.14 mV, but the flip moved from −0.46 mV at trtol 1 to −1.34, −1.68 and −1.95 mV, so the residual read 1.52, 2.33, 2.61 and 2.87 mV. The runs took 141, 64, 54 and 40 CPU s.

The bench keeps the default, so its residual carries about 1 mV of error from the time step, in either direction, against a row of 12 mV and residuals of 0.4 to 3.3 mV. A looser trtol was not taken to save time, because it moves the flip further.
