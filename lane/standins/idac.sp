* idac stand-in: iout = 2 iref (0.85 + 0.3 code / 1024)
.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd vss

* diode at iref
vsense vdd diode 0
rdiode diode iref 6k

bcode code vss v = (v(c0,vss) > v(vdd,vss)/2 ? 1 : 0) + (v(c1,vss) > v(vdd,vss)/2 ? 2 : 0)
+ + (v(c2,vss) > v(vdd,vss)/2 ? 4 : 0) + (v(c3,vss) > v(vdd,vss)/2 ? 8 : 0)
+ + (v(c4,vss) > v(vdd,vss)/2 ? 16 : 0) + (v(c5,vss) > v(vdd,vss)/2 ? 32 : 0)
+ + (v(c6,vss) > v(vdd,vss)/2 ? 64 : 0) + (v(c7,vss) > v(vdd,vss)/2 ? 128 : 0)
+ + (v(c8,vss) > v(vdd,vss)/2 ? 256 : 0) + (v(c9,vss) > v(vdd,vss)/2 ? 512 : 0)

bout vdd iout i = 2 * i(vsense) * (0.85 + 0.3 * v(code,vss) / 1024)
.ends idac
