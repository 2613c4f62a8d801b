# Slicer resolve time and trim range

The first sizing had a tail as wide as the input pair (4 µm) and 31 to 63 trim units on one node. At the slow corner it resolved 10 mV into the output latch in 570 to 630 ps against 450 ps, and the trim reached only −21 to +24 mV. The pair started with little overdrive, and the trim capacitance slowed the integration on xp and xn.

The tail was widened to 10 µm and the pair narrowed to 3 µm, so the pair starts with a larger overdrive, which raises both its current and the offset that a given capacitance step produces. The trim units became minimum NMOS gates split over both nodes, and the NAND latch, which switched q and qb one after the other, was replaced by an output latch whose two sides are driven at once. The slicer now resolves 10 mV in about 345 ps at the slow corner and the trim spans more than ±50 mV.
