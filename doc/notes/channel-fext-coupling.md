# Channel far-end crosstalk needed an unphysical coupling

The first trace had microstrip-like coupling, with the capacitive coefficient at 0.3 of the inductive one. To reach −30 dB of far-end crosstalk at 1 GHz the calibration drove the inductive coupling between neighbouring pairs to 0.72. At 1 GHz the trace is about as resistive as it is inductive, so the inductive coupling cancels much of the capacitive far-end crosstalk instead of adding to it.

The trace is now a homogeneous build-up stripline with equal inductive and capacitive coefficients. With 0.20 inside each pair, the neighbouring pairs need 0.182, which fits six lines at nearly one pitch.
