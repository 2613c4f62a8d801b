# Demux simulation cost

The first demux used static transmission-gate flops with a local clock inverter pair per bank, about 850 transistors. It retimed correctly, but a 60 ns run of the demux alone took 270 s of CPU, which would have made it the most expensive block of the transistor lane.

The flops were replaced by true single-phase clocked flops (nine transistors, no inverted clock), and each phase drives one inverter instead of an inverter pair. The cell is now about 450 transistors and the same run takes 150 s. The flops are dynamic for half a clock period at most (1 ns at ring rate, 2 ns at 250 MHz), and the check at the slow corner (105 C) retimes 17 words without a bit error.
