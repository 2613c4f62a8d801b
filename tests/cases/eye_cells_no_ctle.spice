.subckt rx_term padp padn inp inn vtt vdd vss
xrtp padp vtt vss rppd w=10u l=1.65u
xesd vdd padp vss diodevdd_2kv
.ends rx_term
.subckt bias ictle iref vdd vss
xm1 nb nb vss vss sg13_lv_nmos w=4u l=1u
.ends bias
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss
xtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u
.ends slicer
