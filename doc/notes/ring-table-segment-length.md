# Band sweep windows too short on the drawn ring

The lane bench at the fast corner on the extracted 20-unit ring (`signoff sim signoff/gauro.toml lane --corner fast`, run /work/runs/fix1/lanex_fast) stopped in its ring table with "no phase has two rising edges between 22.98 and 25.20 ns". The sweep gives every band a window of a settling time and 1.15 of a guessed period, where the guess scales the measured period at band 8 by 1.027 a band. At band 2 of that sweep the ring ran a period of 1.99 ns against a guess of 1.89 ns, so the 2.22 ns window held one rising edge of most phases and the second edge of the last phase fell 14 ps short of its end. The drawn ring's bands are wider apart at the low end than the schematic ring's were.

## Fix

The guess now takes 1.035 a band and each window 1.25 guessed periods, which gives band 2 a window 14% longer and band 0 one 16% longer. The sweeps take about 10% more CPU time. After the change the ring bench's bands on the extracted ring covered 450 to 550 MHz at typ (369.7 to 694.3 MHz, run /work/runs/fix1/ringx_typ) and at fast (381.6 to 705.5 MHz, run /work/runs/fix1/ringx_fast), from `signoff sim signoff/ring.toml ring`.
