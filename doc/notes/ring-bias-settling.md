# Ring bias settling after a code step

The PMOS bias vbp carried the gates of 168 starving units in the ring of that time (200 since the drawn ring was retuned to 20 and 5 units). In the first ring an eight-unit diode fed by an eight-unit leg set it, and vbp settled to only 83% in 8 ns at the slow corner after a dip of 26%. Runs of ring, idac and bias without loads at the slow corner, with a step from code 480 to 544, gave these settled fractions of the frequency step.

| Leg and PMOS diode | 4 ns after the step | 8 ns after the step |
|---|---|---|
| 8 and 8 units | 69% | 95% |
| 16 and 16 units | 75% | 98% |
| 32 and 32 units | 79% | 97% |
| 32 and 32 units of 1.75 by 0.35 µm | 84% | 99% |

The frequency lags the code by about 1 ns through the idac and the NMOS side of the ring, so vbp alone does not set the response. The leg and the diode are now 32 units each, which costs about 0.4 mW. Shorter PMOS units settle faster but lower the frequency by 6% through channel-length modulation, so they were not taken.
