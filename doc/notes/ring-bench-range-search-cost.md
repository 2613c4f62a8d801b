# Ring bench CPU time with the range search

The ring bench now runs the range search before it measures the bands. The probe run of `ring_table.range_probes`, which takes band 8 at code 512 through all eight ranges in one run, costs 28 to 48 CPU s a corner, and the other runs are unchanged but for the range that they hold. At the fast corner the slice's bench was already close to its budget (299 CPU s in the CI run of commit 15ba1dc), because the mid-scale sweep of a fast ring through sixteen bands takes 75 to 93 CPU s.

On the files of this change the slice's bench took 326 and 294 CPU s at fast in two runs at machine loads of about 4 to 5 and 5 to 6 on 8 cores, and 319 CPU s at typical, of which 55 were the drift runs that CI makes at typical only. The bench of the ring's own configuration, which leaves out the code step and the restart, took 143 to 253 CPU s a corner at loads of about 2 to 5.

Nothing was cut. The unloaded start run that the loaded reference run starts from costs about 7 CPU s and could start from the probe run's state at the kept range instead. The step run and the end sweeps hold the lead and settling times that the ring table's accuracy was measured with, and shortening them was not tried. The fast corner is therefore listed as pending until a run on a quiet machine shows it within 300 CPU s.
