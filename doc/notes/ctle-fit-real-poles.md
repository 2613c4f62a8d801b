# CTLE fit returned complex poles

A free linear fit of one zero and two poles to the CTLE's ac response returned a complex pole pair (Q of about 0.75) at every corner, because the degeneration pole and the output pole lie within 20% of each other. The model needs A0, a zero and two real poles, so the bench now searches a logarithmic grid of real zero and pole frequencies, refined six times, against the magnitude from 10 MHz to 4 GHz and prints the largest error of the fit in dB.
