.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd vss
xcore segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 rt1 rt2 rt3 rt4 rt5 rt6 rt7 fastb iout iref vdd vss idac_core
xdecoder c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 vdd vss idac_decoder
.ends idac

.subckt idac_decoder c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 vdd vss
xinv0 segt1 c9 vdd vss sg13g2_inv_1
.ends idac_decoder

.subckt idac_core segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 rt1 rt2 rt3 rt4 rt5 rt6 rt7 fastb iout iref vdd vss
xout iout segtb1 vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends idac_core

.subckt ring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss
xdiode iin iin vss vss sg13_lv_nmos w=1u l=0.5u
.ends ring
