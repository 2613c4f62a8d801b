# Idac reference settling

The first idac used unit devices of 2 um by 1 um and a fine chain of 128 units fed with 4 uA. The reference node then carried about 1.4 pF and the fine node about 1.2 pF, which took tens of nanoseconds to charge at start-up and held the ring frequency drifting through the first bench segments. The units are now 1 um by 0.5 um, and the binary part is split into a mid chain (0.5 uA units) and a fine chain (31 nA units) so that each node carries only 8 or 16 units.
