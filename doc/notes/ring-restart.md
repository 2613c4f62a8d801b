# Ring restart from the latched state

The pseudo-differential ring has a stable state with both halves of every stage equal. A run started in that state (p0 = n0 = p2 = n2 high, the others low, by .ic) with the bias settled stayed latched through a kick of 2 ns and for the 6 ns after it, because the idac's offset current keeps every starving device conducting, so the kick only tilts a stage that the main inverters hold. A second kick from the sequencer therefore could not restart the ring.

The ring now has an enable. With en low an NMOS of 4 µm shorts iin to vss and a PMOS of 2 µm pulls vbp to vdd, so every starving device is off and the nodes are free. A restart drops en, holds the kick, raises en and releases the kick once the rails have settled. With en low for 6 ns and the kick released 2 ns after en rises, the ring runs at its steady period 5.7 to 7.6 ns after en rises at the three corners. With en low for only 2.5 ns and the kick released 2.5 ns after en rose, the ring stayed latched at the slow corner. A kick device of 1 µm by 0.5 µm restarted it with that short sequence, but it was not taken, because the kick must stay weak enough only to tilt a running ring. The sequencer must therefore hold en low for at least one reference cycle.
