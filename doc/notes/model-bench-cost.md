# Model bench cost

The first version of the model bench took its channel responses from a transient step of each pair through its own copy of the package trace, rx_term and the front end, and the slicer thresholds from slow ramps of the ctle input with all eight slicers clocked. At the typical corner the responses took 136 CPU s and the ramps 271 CPU s, each more than the whole bench may spend in a corner, so the ring table and the model would not have fitted at all.

The responses are now taken from three ac sweeps of the same circuit at its operating point, 0 to 20 GHz in 50 MHz steps, and turned into step responses by an inverse FFT (about 15 CPU s). At typ they lie within 1.3 mV of the transient's victim step of 688 mV and within 0.23 mV of its 19.6 mV crosstalk peak. The thresholds are found by binary searches in the ngspice control loop with one slicer clocked and the other seven held as its load, and the largest internal step is 100 ps (about 55 CPU s). The searched threshold and trim step at typ (−0.71 mV, 1.846 mV a code) differ by 0.04 mV and 0.4% from a run with a 25 ps step.

A run of the ring at mid band and code with its real loads and the front end, from a running initial state, cost about 5 CPU s a simulated ns, so the decision delay is measured with the slicer clocked through a kit buffer instead. In the first signoff runs of the bench the ring's frequency table from the ring's own function took 192 to 233 CPU s a corner and its code step 33 to 193 CPU s, more than the bench's budget of 5 CPU minutes a corner on their own. The bench's own runs take 80 to 85 CPU s. The model takes 13 to 15 CPU s since each pair keeps its edge times, so the sinusoidal jitter's sin() runs once a bit (26 to 31 CPU s before, in `signoff sim signoff/gauro.toml model` on the files of commit 88fb00f).

The bench called the table's runs twice, once for the table and once more for the code step, which came from the same runs. It now calls `build_table` once and reads ring_settle_s from the file that the call writes. The table's mid-scale sweep runs on an ideal current source that follows the idac's DC sweep in place of the idac, its ten code buffers and the bias block, settles 1.2 ns after each band switch instead of 2 ns and ends with the code step, and the end-code sweeps and the loaded reference run are left out. The accuracy near the lock comes from the anchors instead (see the note on the ring table against the lane's ring). In runs v9_typ, v9_slow and v9_fast (`signoff sim signoff/gauro.toml model` with the third divided idac in the cell, a working tree that no commit holds, run folders not kept, so no committed target makes these figures again), the table took 172, 144 and 186 CPU s and the whole bench 296, 262 and 298 CPU s, of which the loaded anchor, the lane's circuit for 16 ns, took about 100 CPU s. Other simulations ran beside them on the machine, and the slicer search took 58 to 59 CPU s in these runs against 45 CPU s when it ran alone in the morning, so the bench sits close to its budget of 300 CPU s and has not been timed on an idle machine.
