# Slicer bench run time

The first bench ran each step of the trim and threshold searches as its own transient after `alterparam` and `reset`. Every reset solved the operating point again with gmin stepping (about 1.3 s), and each 18 ns window with the package trace took about 14 s of CPU, so one mismatch sample took several minutes against a budget of well under one.

The bench now runs one transient. The control loop stops it at the end of each step with `stop when time`, changes the trim, cal and level sources with `alter`, and continues with `resume`. The circuit state carries over, so no step waits for a new operating point. One sample takes about 35 s of CPU at the typical corner.

With the other seven slicers on their phases and each phase through a copy of the ring's buffer, that schedule cost 113 CPU s for 37 ns at typical (about 3 s a simulated nanosecond), nine tenths of it in the device evaluation of about 640 transistors at four Newton iterations a time point. The bench now takes one decision for each trim step, starts the trim search at the first clock edge, waits one clock period after calibration and takes seven level steps (28.5 ns in all). The ring nodes are smooth functions of time instead of pulse sources, whose corners set eight breakpoints a nanosecond (15% fewer iterations), and the package trace is left out (about 20% less, and its slow tail no longer delays the level search). A sample takes 55 to 68 CPU s at typical (16.2 CPU minutes for the 16 samples), 41 to 43 s at slow and 71 to 73 s at fast, against a budget of 10 CPU minutes a corner. A reltol of 2e-3 saved 40% but moved the residual by 0.9 mV, so it was not taken.
