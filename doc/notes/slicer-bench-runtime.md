# Slicer bench run time

The first bench ran each step of the trim and threshold searches as its own transient after `alterparam` and `reset`. Every reset solved the operating point again with gmin stepping (about 1.3 s), and each 18 ns window with the package trace took about 14 s of CPU, so one mismatch sample took several minutes against a budget of well under one.

The bench now runs one transient. The control loop stops it at the end of each step with `stop when time`, changes the trim, cal and level sources with `alter`, and continues with `resume`. The circuit state carries over, so no step waits for a new operating point. One sample takes about 35 s of CPU at the typical corner.
