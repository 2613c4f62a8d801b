# Cascoded bias loops: operating point, ringing and start-up

Three failures were met while cascoding the bias block, each in hand runs of ngspice on the schematic, which were not kept and which no committed target makes again.

## No operating point in the ring deck

With the NMOS cascode gate (vcn) fed by a copy of the constant-gm core that was itself cascoded from the PMOS cascode gate (vcp), and vcp fed by an NMOS copy of the core cascoded from vcn, the ring's deck found no operating point at tt and −40 °C. Gmin stepping, source stepping and the transient operating point all failed, with ngspice pointing at the drain of xm1. The two cascode gates and the core then formed one loop. vcp is now set by a long NMOS (0.5 µm / 30 µm, gate at vdd) into a narrow PMOS diode, outside any loop, and the core's gate nodes nb and pb each carry 150 fF.

## Ringing of the VGS/R loop

The first VGS/R loop for the idac ran as a relaxation oscillator in a 4 µs transient after a supply ramp, with iref between 10 and 195 µA. The output units hang about 1 pF of gate on ar, the follower's source, so the loop's second pole sat near the unity-gain frequency that the small capacitance on dr allowed. A 3.7 pF MIM capacitor on dr now makes dr the dominant pole, and iref holds within 0.5 % from 2 µs to 4 µs at every corner tried.

## Core held off at ss and −40 °C

With vcn fed by a PMOS copy of the core, a 1 µs supply ramp at ss, wcs passives, 1.14 V and −40 °C left iref at about 0.1 µA. The injector lifted nb, but the core's NMOS cascodes had no gate voltage while the core was off, so no current reached pb, and vcn never came up. vcn now takes its current from the VGS/R loop (xbn1, gate at pr), which starts on its own injector and needs no cascode gate, and the core then starts on its own injector.
