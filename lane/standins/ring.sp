* ring stand-in: phase accumulator steered by the current into iin
.subckt ring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
.param flow=340e6 bandstep=1.0551 imid=100u phase0=0 redge=300

* diode at iin
vsense iin diode 0
rdiode diode vss 4k

* band code
bband band vss v = (v(b0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(b1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(b2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(b3,vss) > v(vdd,vss)/2 ? 8 : 0)

* phase in cycles, held while en is low
bacc vss phase i = (time > 0 && v(en,vss) > v(vdd,vss)/2 ? 1e-9 * flow * pow(bandstep, v(band,vss)) * i(vsense) / imid : 0)
cacc phase vss 1n
rleak phase vss 1e12

* phases, ph(k) rising where phase + phase0 - k/8 is a whole number
bp0 n0 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 0 / 8))))
bp1 n1 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 1 / 8))))
bp2 n2 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 2 / 8))))
bp3 n3 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 3 / 8))))
bp4 n4 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 4 / 8))))
bp5 n5 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 5 / 8))))
bp6 n6 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 6 / 8))))
bp7 n7 vss v = v(vdd,vss) / 2 * (1 + tanh(6 * sin(2 * pi * (v(phase,vss) + phase0 - 7 / 8))))
r0 n0 ph0 {redge}
r1 n1 ph1 {redge}
r2 n2 ph2 {redge}
r3 n3 ph3 {redge}
r4 n4 ph4 {redge}
r5 n5 ph5 {redge}
r6 n6 ph6 {redge}
r7 n7 ph7 {redge}

* supply draw of core and buffers
iload vdd vss 1.5m
rkick kick vss 1meg
.ends ring
