# Error estimate through the slope at the sampling instant

The model's first error estimate projected the random jitter through the waveform's slope at each sampling instant, σ² = σ_n² + (v′(t_s) σ_t)². On a flat-topped eye the slope at the instant is near zero, so the jitter barely counted: the worst bit at typ (326 mV at 1.14 mV/ps) read as 0.57 UI from its crossing, which lies 0.357 UI away. The printed rates (log10 −118 worst with the poles low at slow, −271 worst with the poles high at fast, CI of commit 366014e) were about 100 decades optimistic, and margin_1e15 (0.22 to 0.27 UI) about 0.04 UI. The estimate also left out the ring's own jitter, the phase spacing error and each slicer's residual after trim.

The estimate now finds, for every bit, the crossings of that slicer's threshold on either side of its instant and takes Q of each distance over the timing jitter, with the slicer noise through each crossing's slope and the noise at the instant as a third term. The timing jitter was the root-sum-square of the transmitter's 0.018 UI and a stated ring jitter of 0.012 UI rms, which the loop's measured wander under the clock path's noise has since replaced (note "Ring control-current noise"), the instant moves 16.1 ps toward the nearer crossing, and each slicer carries a 12 mV residual in its worse direction. With the same blocks, `signoff sim signoff/gauro.toml model --corner typ -j 1` on the files of commit 88fb00f moved from −180.9, −313.5 and 0.254 UI to −46.9, −53.0 and 0.170 UI (model, extracted ring). Unit tests on trapezoid bits with known crossings hold the estimate to Q(d/σ) and fail on the slope at the instant, swapped crossings, a crossing taken at 0 V and a shift that moves nothing.
