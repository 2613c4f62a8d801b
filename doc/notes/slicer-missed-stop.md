# Slicer bench passed a stop

The slicer bench steps its trim and threshold searches with `stop when time =` and `resume`, altering the trim or the level between stops. In CI of commit 1e5c6c2, slow mismatch sample 11 ran straight past the stop at 18.5 ns, to the end of the transient, so every later level step read the finished run. Its threshold search then saw the CTLE input stuck at one value, the gain check read −151, and the sample gave no figure. ngspice printed "command 'stop' would set breakpoint in the past" at the next stop.

## Cause

The likely cause is that no accepted time point equalled the stop's time, so its condition was never met; this was not traced in ngspice's source. The same deck with every stop 10 ps later stops at each step and finishes its searches (hand run of that sample's deck, not kept). The other 47 samples of that run never met it.

## Fix

The bench reads its log for that warning and runs the deck again with every stop 10 ps later, then 20 ps, and fails if the last run still passed a stop. The stops lie 50 ps after the decision is read and 2 ns before the next clock edge, so the shift moves no measurement. `signoff sim signoff/gauro.toml slicer --corner slow --samples 16` then gave every sample a figure (sample 11 ran twice), with the worst residual 2.91 mV.
