# CTLE output common mode over corners

With the CTLE tails fed from the constant-gm core, the output common mode was 0.87 V at typical, 0.76 V at slow and 0.97 V at fast. The constant-gm current barely moves over corners while the rppd loads move with the resistor corner, and the supply moves by 60 mV either way on top of that.

The CTLE current now comes from a second loop in the bias block that forces the gate-source voltage of a narrow NMOS across an rppd resistor. The load drop then follows the ratio of two rppd resistors, and the threshold falls at high temperature where the supply is lowest. The output common mode is now 0.80 to 0.83 V at the three corners, at the cost of a lower tail current at slow (79 µA instead of 102 µA into the diode), which leaves the peaking at 6.6 dB there. The idac still gets the constant-gm current.
