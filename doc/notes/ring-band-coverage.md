# Ring coverage between codes

The first ring bench took each band as the span from its frequency at code 0 to that at code 1023. A jump inside a band was invisible, and in the first lane band 9 jumped 6% between codes 493 and 512 because of the idac.

Coverage is now taken from the frequency of every band at every code. The ring table holds f(band, code) for all 16 bands and 1024 codes, from the idac's DC current at each code and the ring's frequency against current in each band. A step between neighbouring codes larger than half the mean step between neighbouring bands counts as a gap, so that stretch of frequency is not covered by that band. The bench prints the largest code step with its band and code.
