# Eye measurement cut at the fold

The first version of the eye measurement folded the waveform into windows of one UI that start on a bit boundary of the bench and took the phase of the largest height as the eye centre. A flat eye top made the first phase of the plateau the centre, and the refolded window then held half a transition, so a clean eye of 1 UI read 0.56 UI.

The centre is now the middle of the longest open run (circular on the first pass), and the window is refolded around it until the centre stops moving, which is at most four passes. The test with a clean eye and the test with skewed edges cover it.
