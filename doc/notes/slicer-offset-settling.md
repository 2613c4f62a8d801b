# Slicer residual offset and ctle settling

The first residual measurement fitted a straight line through the ctle input and output differentials of every threshold step and took the output at zero input from it. The level then reached the ctle through the package trace, whose slow tail had not settled one nanosecond after each level change (the ratio of output to input ran from 0.7 to 1.8 over the steps), and the fitted zero was off by about 1 mV.

The output at zero input was then taken from the first step, which held the level at zero for 11 ns after the input switches closed, and its remaining input of a few microvolts was removed with the gain to the farthest step.

The bench now drives the pads without the trace and waits only one clock period after calibration. Runs at typical read the first step's output 0.9 and 1.7 mV after one and two periods, while the later steps of both runs agreed within 0.03 mV. A line through every step after the first failed its 0.3 mV straightness check in two samples of 16. In one, the two large early steps lay 0.34 mV off the others. In the other, one late step read 0.8 mV low, because the other seven slicers, which see the same input, had decided otherwise there and their kickback moved the CTLE output. The gain is therefore still the slope of the line through every step after the first, but the output at zero input is the median over the last four steps of the output less the gain times the input, and the run fails only when those four spread by more than 1.5 mV. That zero is then good to a few tenths of a millivolt. The flip itself is still taken from the output differential of the two bracketing steps, because that is what the slicer sees. Both are now read where ph0 crosses half the supply, since the nominal edge of the bench's ring node came 0.21 ns before the slicer sampled (the residual of typical sample 1 moved from 2.33 to 2.10 mV). The bench now takes the flip, the gain and the output at zero input from means over 1 ns around that instant, because the instant itself sits on the slicers' kickback (note "Slicer zero estimate").
