# Slicer residual offset and ctle settling

The first residual measurement fitted a straight line through the ctle input and output differentials of every threshold step and took the output at zero input from it. The ctle peaks, so one nanosecond after each level change its output had not settled (the ratio of output to input ran from 0.7 to 1.8 over the steps), and the fitted zero was off by about 1 mV.

The output at zero input is now taken from the first step, which holds the level at zero for 11 ns after the input switches close. Its remaining input of a few microvolts is removed with the gain to the farthest step. The flip itself is still taken from the output differential at the clock edges of the two bracketing steps, because that is what the slicer sees.
