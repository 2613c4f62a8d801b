# Channel external inductance left too small

The first trace kept the odd-mode impedance at 50 Ω by taking the skin cells' internal inductance at 1 GHz off the external inductance. The internal reactance of a trace with this much skin loss is close to its skin resistance, so only 44 nH/m of external inductance was left, far less than a 50 Ω line of this dielectric has.

External inductance and capacitance now come from one lossless odd-mode impedance and the dielectric's velocity, and the internal inductance adds to them. The generator solves that impedance (30.2 Ω) so that the lossy odd-mode impedance is 50 Ω in magnitude at 1 GHz.
