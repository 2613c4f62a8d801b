.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd vss
xcore segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 rt1 rt2 rt3 rt4 rt5 rt6 rt7 fastb iout iref vdd vss idac_core
xdecoder c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 vdd vss idac_decoder
xrange r0 r1 r2 rt1 rt2 rt3 rt4 rt5 rt6 rt7 vdd vss idac_range
xsettle r0 r1 r2 fastb vdd vss idac_settle
.ends idac

.subckt idac_decoder c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 vdd vss

* seg thermometer
xsegn1 segtb1 c9 c8 c7 vdd vss sg13g2_nor3_1 $ smallest kit cell, high below 1
xsegn2 segtb2 c9 c8 vdd vss sg13g2_nor2_1 $ smallest kit cell, high below 2
xsegn3 segtb3 c8 c7 c9 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 3
xsegn4 segtb4 c9 vdd vss sg13g2_inv_1 $ smallest kit cell, high below 4
xsegn5 segtb5 c8 c7 c9 vdd vss sg13g2_o21ai_1 $ smallest kit cell, high below 5
xsegn6 segtb6 c9 c8 vdd vss sg13g2_nand2_1 $ smallest kit cell, high below 6
xsegn7 segtb7 c9 c8 c7 vdd vss sg13g2_nand3_1 $ smallest kit cell, high below 7
xsegp1 segt1 segtb1 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 1 up
xsegp2 segt2 segtb2 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 2 up
xsegp3 segt3 segtb3 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 3 up
xsegp4 segt4 segtb4 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 4 up
xsegp5 segt5 segtb5 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 5 up
xsegp6 segt6 segtb6 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 6 up
xsegp7 segt7 segtb7 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 7 up
xsegs1 segsel1 segt1 segtb2 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 1 only
xsegs2 segsel2 segt2 segtb3 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 2 only
xsegs3 segsel3 segt3 segtb4 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 3 only
xsegs4 segsel4 segt4 segtb5 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 4 only
xsegs5 segsel5 segt5 segtb6 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 5 only
xsegs6 segsel6 segt6 segtb7 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 6 only

* fin thermometer
xfinn1 fintb1 c6 c5 c4 vdd vss sg13g2_nor3_1 $ smallest kit cell, high below 1
xfinn2 fintb2 c6 c5 vdd vss sg13g2_nor2_1 $ smallest kit cell, high below 2
xfinn3 fintb3 c5 c4 c6 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 3
xfinn4 fintb4 c6 vdd vss sg13g2_inv_1 $ smallest kit cell, high below 4
xfinn5 fintb5 c5 c4 c6 vdd vss sg13g2_o21ai_1 $ smallest kit cell, high below 5
xfinn6 fintb6 c6 c5 vdd vss sg13g2_nand2_1 $ smallest kit cell, high below 6
xfinn7 fintb7 c6 c5 c4 vdd vss sg13g2_nand3_1 $ smallest kit cell, high below 7
xfinp1 fint1 fintb1 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 1 up
xfinp2 fint2 fintb2 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 2 up
xfinp3 fint3 fintb3 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 3 up
xfinp4 fint4 fintb4 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 4 up
xfinp5 fint5 fintb5 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 5 up
xfinp6 fint6 fintb6 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 6 up
xfinp7 fint7 fintb7 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 7 up
xfins1 finsel1 fint1 fintb2 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 1 only
xfins2 finsel2 fint2 fintb3 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 2 only
xfins3 finsel3 fint3 fintb4 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 3 only
xfins4 finsel4 fint4 fintb5 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 4 only
xfins5 finsel5 fint5 fintb6 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 5 only
xfins6 finsel6 fint6 fintb7 vdd vss sg13g2_nand2_1 $ smallest kit cell, low at 6 only

* lsb thermometer, even steps from c3 to c1
xpairn1 lsbtb2 c3 c2 c1 vdd vss sg13g2_nor3_1 $ smallest kit cell, high below 2
xpairn2 lsbtb4 c3 c2 vdd vss sg13g2_nor2_1 $ smallest kit cell, high below 4
xpairn3 lsbtb6 c2 c1 c3 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 6
xpairn4 lsbtb8 c3 vdd vss sg13g2_inv_1 $ smallest kit cell, high below 8
xpairn5 lsbtb10 c2 c1 c3 vdd vss sg13g2_o21ai_1 $ smallest kit cell, high below 10
xpairn6 lsbtb12 c3 c2 vdd vss sg13g2_nand2_1 $ smallest kit cell, high below 12
xpairn7 lsbtb14 c3 c2 c1 vdd vss sg13g2_nand3_1 $ smallest kit cell, high below 14
xpairp1 lsbt2 lsbtb2 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 2 up
xpairp2 lsbt4 lsbtb4 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 4 up
xpairp3 lsbt6 lsbtb6 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 6 up
xpairp4 lsbt8 lsbtb8 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 8 up
xpairp5 lsbt10 lsbtb10 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 10 up
xpairp6 lsbt12 lsbtb12 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 12 up
xpairp7 lsbt14 lsbtb14 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 14 up

* lsb thermometer, odd steps with c0
xoddn1 lsbtb1 lsbt2 c0 vdd vss sg13g2_nor2_1 $ smallest kit cell, high below 1
xoddn3 lsbtb3 lsbt2 c0 lsbt4 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 3
xoddn5 lsbtb5 lsbt4 c0 lsbt6 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 5
xoddn7 lsbtb7 lsbt6 c0 lsbt8 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 7
xoddn9 lsbtb9 lsbt8 c0 lsbt10 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 9
xoddn11 lsbtb11 lsbt10 c0 lsbt12 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 11
xoddn13 lsbtb13 lsbt12 c0 lsbt14 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 13
xoddn15 lsbtb15 lsbt14 c0 vdd vss sg13g2_nand2_1 $ smallest kit cell, high below 15
xoddp1 lsbt1 lsbtb1 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 1 up
xoddp3 lsbt3 lsbtb3 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 3 up
xoddp5 lsbt5 lsbtb5 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 5 up
xoddp7 lsbt7 lsbtb7 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 7 up
xoddp9 lsbt9 lsbtb9 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 9 up
xoddp11 lsbt11 lsbtb11 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 11 up
xoddp13 lsbt13 lsbtb13 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 13 up
xoddp15 lsbt15 lsbtb15 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 15 up
.ends idac_decoder

.subckt idac_range r0 r1 r2 rt1 rt2 rt3 rt4 rt5 rt6 rt7 vdd vss

* range thermometer, high from k up
xrangen1 rtb1 r2 r1 r0 vdd vss sg13g2_nor3_1 $ smallest kit cell, high below 1
xrangen2 rtb2 r2 r1 vdd vss sg13g2_nor2_1 $ smallest kit cell, high below 2
xrangen3 rtb3 r1 r0 r2 vdd vss sg13g2_a21oi_1 $ smallest kit cell, high below 3
xrangen4 rtb4 r2 vdd vss sg13g2_inv_1 $ smallest kit cell, high below 4
xrangen5 rtb5 r1 r0 r2 vdd vss sg13g2_o21ai_1 $ smallest kit cell, high below 5
xrangen6 rtb6 r2 r1 vdd vss sg13g2_nand2_1 $ smallest kit cell, high below 6
xrangen7 rtb7 r2 r1 r0 vdd vss sg13g2_nand3_1 $ smallest kit cell, high below 7
xrangep1 rt1 rtb1 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 1 up
xrangep2 rt2 rtb2 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 2 up
xrangep3 rt3 rtb3 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 3 up
xrangep4 rt4 rtb4 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 4 up
xrangep5 rt5 rtb5 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 5 up
xrangep6 rt6 rtb6 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 6 up
xrangep7 rt7 rtb7 vdd vss sg13g2_inv_1 $ smallest kit cell, high from 7 up
.ends idac_range

.subckt idac_settle r0 r1 r2 fastb vdd vss

* range change detector
* each edge of a range bit reaches a node that a resistor holds at vss through a small capacitor, so the
* node jumps near vdd and decays over about 4 us. fastb is low while any such node is above its gate's
* threshold, 1.4 to 3.5 us over corners and crossings against the range search's 2.2 us between writes, and the reference
* filter is bypassed meanwhile. at rest every node sits at vss, so the operating point has no state to find.
xedgeinv0 r0b r0 vdd vss sg13g2_inv_1 $ falling edges of r0 as rising ones
xedgeinv1 r1b r1 vdd vss sg13g2_inv_1 $ falling edges of r1 as rising ones
xedgeinv2 r2b r2 vdd vss sg13g2_inv_1 $ falling edges of r2 as rising ones
xcouple0 r0 e0 cap_cmim w=26u l=26u $ about 1 pf, against a few ff on e0
xcouple0b r0b e0b cap_cmim w=26u l=26u $ about 1 pf
xcouple1 r1 e1 cap_cmim w=26u l=26u $ about 1 pf
xcouple1b r1b e1b cap_cmim w=26u l=26u $ about 1 pf
xcouple2 r2 e2 cap_cmim w=26u l=26u $ about 1 pf
xcouple2b r2b e2b cap_cmim w=26u l=26u $ about 1 pf
xdecay0 e0 vss vss rhigh w=0.5u l=1350u $ about 4 Mohm, 4 us with the capacitor
xclamp0 vss vss e0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds e0 above about -0.4 v, so an edge soon after the opposite one still clears the threshold
xdecay0b e0b vss vss rhigh w=0.5u l=1350u $ about 4 Mohm
xclamp0b vss vss e0b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same for e0b
xdecay1 e1 vss vss rhigh w=0.5u l=1350u $ about 4 Mohm
xclamp1 vss vss e1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same for e1
xdecay1b e1b vss vss rhigh w=0.5u l=1350u $ about 4 Mohm
xclamp1b vss vss e1b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same for e1b
xdecay2 e2 vss vss rhigh w=0.5u l=1350u $ about 4 Mohm
xclamp2 vss vss e2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same for e2
xdecay2b e2b vss vss rhigh w=0.5u l=1350u $ about 4 Mohm
xclamp2b vss vss e2b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the same for e2b
xquiet0 q0 e0 e0b e1 vdd vss sg13g2_nor3_1 $ low while r0 or r1 has just moved
xquiet1 q1 e1b e2 e2b vdd vss sg13g2_nor3_1 $ low while r1 or r2 has just moved
xquiet fastb q0 q1 vdd vss sg13g2_and2_1 $ low while any range bit has just moved
.ends idac_settle

.subckt idac_core segt1 segt2 segt3 segt4 segt5 segt6 segt7 segtb1 segtb2 segtb3 segtb4 segtb5 segtb6 segtb7 segsel1 segsel2 segsel3 segsel4 segsel5 segsel6 fint1 fint2 fint3 fint4 fint5 fint6 fint7 fintb1 fintb2 fintb3 fintb4 fintb5 fintb6 fintb7 finsel1 finsel2 finsel3 finsel4 finsel5 finsel6 lsbt1 lsbt2 lsbt3 lsbt4 lsbt5 lsbt6 lsbt7 lsbt8 lsbt9 lsbt10 lsbt11 lsbt12 lsbt13 lsbt14 lsbt15 lsbtb1 lsbtb2 lsbtb3 lsbtb4 lsbtb5 lsbtb6 lsbtb7 lsbtb8 lsbtb9 lsbtb10 lsbtb11 lsbtb12 lsbtb13 lsbtb14 lsbtb15 rt1 rt2 rt3 rt4 rt5 rt6 rt7 fastb iout iref vdd vss

* reference diode, its units switched by the range code
* range R keeps 13 units always and adds the groups of every range above R, so the diode holds
* 61, 49, 39, 31, 25, 20, 16 and 13 units at R = 0 to 7 and every unit of the dac scales by about 1.25 a step.
* every unit of the diode, the offset, the keep stages and the segments sits under a 12u by 1u cascode on
* cgate at equal current density, so all units see one drain voltage and iout/iref holds over corners and supply.
xref refc iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=13 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 13 units always on, 3.8 uA each at range 7
xrefcas iref cgate refc vdd sg13_lv_pmos w=12u l=1u ng=1 m=13 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the 13, closes the diode at its drain
xrefg6 refd6 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 3 units, on below range 7
xrefs6 refw6 rt7 refd6 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc6 iref cgate refw6 vdd sg13_lv_pmos w=12u l=1u ng=1 m=3 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg5 refd5 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 units, on below range 6
xrefs5 refw5 rt6 refd5 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc5 iref cgate refw5 vdd sg13_lv_pmos w=12u l=1u ng=1 m=4 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg4 refd4 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 units, on below range 5
xrefs4 refw4 rt5 refd4 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc4 iref cgate refw4 vdd sg13_lv_pmos w=12u l=1u ng=1 m=5 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg3 refd3 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 6 units, on below range 4
xrefs3 refw3 rt4 refd3 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc3 iref cgate refw3 vdd sg13_lv_pmos w=12u l=1u ng=1 m=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg2 refd2 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 8 units, on below range 3
xrefs2 refw2 rt3 refd2 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc2 iref cgate refw2 vdd sg13_lv_pmos w=12u l=1u ng=1 m=8 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg1 refd1 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 units, on below range 2
xrefs1 refw1 rt2 refd1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc1 iref cgate refw1 vdd sg13_lv_pmos w=12u l=1u ng=1 m=10 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xrefg0 refd0 iref vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12 units, on below range 1
xrefs0 refw0 rt1 refd0 vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ switch above the cascode, where its gate sees 0.9 V or more; drops under 10 mV
xrefc0 iref cgate refw0 vdd sg13_lv_pmos w=12u l=1u ng=1 m=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the group
xoffset offc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=18 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 18 units, with the 24 that keep segout and finout puts code 512 near 110 uA
xoffcas iout cgate offc vdd sg13_lv_pmos w=12u l=1u ng=1 m=18 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode of the offset

* cascode gate
* a narrow diode on one unit's current puts cgate a VSG of its own below vdd, which leaves the units
* 0.13 to 0.22 V of drain voltage over corners and ranges, and moves with the units' own VSG
xcasbias cgate cgate vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ about 6 times the unit's density
xcassrc casn irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit, uncascoded so cgate cannot latch at vdd
xcasdiode casn casn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos diode of the cgate current
xcassink cgate casn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls one unit through the cgate diode

* bus levels
* fbus and lbus sit fixed drops above a replica of the ring's diode, and diode-connected replicas of a finger,
* of the lsb units and of the finout stage hang from them at their own current density, so segbus follows fbus
* and lsbbus and finout follow lbus whatever the pmos threshold. the drops carry a share of iref that does not
* scale with the range, because the hot corners keep the lowest ranges, where vdsat is largest and a unit's
* share smallest.
xreplicasrc repc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 6 units, with the 1 that the drops return, near the ring diode's density
xreplicacas replica cgate repc vdd sg13_lv_pmos w=12u l=1u ng=1 m=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode, keeps the replica's current with the units'
xreplica replica replica vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit of the ring's diode, tracks iout over corners
xfbsrc fbus irefq vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter unit, feeds the finger replica
xfbref fbus iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=13 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long copy of the reference diode, about iref/15 at every range with its groups, down the two drops
xfbg6 fbd6 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 3 long units, on below range 7 like xrefg6
xfbs6 fbus rt7 fbd6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg5 fbd5 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 long units, on below range 6 like xrefg5
xfbs5 fbus rt6 fbd5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg4 fbd4 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 5 long units, on below range 5 like xrefg4
xfbs4 fbus rt5 fbd4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg3 fbd3 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=6 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 6 long units, on below range 4 like xrefg3
xfbs3 fbus rt4 fbd3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg2 fbd2 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 8 long units, on below range 3 like xrefg2
xfbs2 fbus rt3 fbd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg1 fbd1 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 10 long units, on below range 2 like xrefg1
xfbs1 fbus rt2 fbd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xfbg0 fbd0 iref vdd vdd sg13_lv_pmos w=1u l=3.5u ng=1 m=12 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 12 long units, on below range 1 like xrefg0
xfbs0 fbus rt1 fbd0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch
xshifttop fbus lbus vss rppd w=0.5u l=87u $ the fingers' drain voltage
xshiftlow lbus replica vss rppd w=0.5u l=58u $ the drain voltage of the lsb units and the finout stage
xlbsrc lbus irefq vdd vdd sg13_lv_pmos w=4.2u l=0.5u ng=1 as=1.43p ad=1.43p ps=9.08u pd=9.08u $ feeds the two replicas on lbus, about one unit
xfinrep fgate fgate fbus fbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one finger at a finger's current, sets fgate
xlsbrep lgate lgate lbus lbus sg13_lv_pmos w=5u l=0.5u ng=1 m=16 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ sixteen lsb units at a finger's current, sets lgate
xoutrep ogate ogate lbus lbus sg13_lv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one finout device at its keep's share, sets ogate
xsinksrc sinkn irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit for the replica sinks
xsinkdiode sinkn sinkn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ four nmos units, a quarter unit each
xfinsink fgate sinkn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter unit, one finger's share of a segment
xlsbsink lgate sinkn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ a quarter unit, one finger spread on sixteen lsb units
xoutsink ogate sinkn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three quarters, near a finout device's share of its 12-unit keep

* dump of the lsb units, near the voltage of iout
xkeep keepc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=6 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 6 units keep the dump diode near the ring's current density
xkeepcas dump cgate keepc vdd sg13_lv_pmos w=12u l=1u ng=1 m=6 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode
xdump dump dump vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit of the ring's diode

* output and dump levels of segments and fingers
* a unit that moves onto segbus or lsbbus takes the difference of its node's charge from that bus, and
* the bus and the gates under it then recover on a few uA over many ns. segments and fingers reach iout and their
* dump through common-gate stages that hold every switch node within about 30 mV of its bus. each stage
* carries 12 units of its own, so its level barely moves with the units it takes, and the output stage
* and its dump carry equal keep currents so their gate kicks cancel.
xsegkeep segkc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12 units, part of the offset
xsegkeepcas segout cgate segkc vdd sg13_lv_pmos w=12u l=1u ng=1 m=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode, below its vdsat at slow and slow_cold where segout is 0.3 V under vdd
xsegcas iout fgate segout segout sg13_lv_pmos w=8u l=0.5u ng=1 m=48 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ passes the segments below the code to iout, wide so segout stays within 30 mV below segbus
xsegdumpkeep segdkc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12 units, mirror of the segout keep
xsegdumpkeepcas segdump cgate segdkc vdd sg13_lv_pmos w=12u l=1u ng=1 m=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode
xsegload vss fgate segdump segdump sg13_lv_pmos w=8u l=0.5u ng=1 m=48 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds segdump at the level of segout
xfinkeep finkc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12 units, part of the offset
xfinkeepcas finout cgate finkc vdd sg13_lv_pmos w=12u l=1u ng=1 m=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode
xfincas iout ogate finout finout sg13_lv_pmos w=8u l=0.5u ng=1 m=16 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ passes the fingers below the code to iout, sized with ogate for finout near lsbbus
xfindumpkeep findkc irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 12 units, mirror of the finout keep
xfindumpkeepcas findump cgate findkc vdd sg13_lv_pmos w=12u l=1u ng=1 m=12 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode
xfinload vss ogate findump findump sg13_lv_pmos w=8u l=0.5u ng=1 m=16 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ holds findump at the level of finout

* segment 0
xseg0 src0 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas0 casc0 cgate src0 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout0 segout segtb1 casc0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus0 segbus segt1 casc0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code

* segment 1
xseg1 src1 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas1 casc1 cgate src1 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout1 segout segtb2 casc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus1 segbus segsel1 casc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump1 segdump segt1 casc1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 2
xseg2 src2 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas2 casc2 cgate src2 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout2 segout segtb3 casc2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus2 segbus segsel2 casc2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump2 segdump segt2 casc2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 3
xseg3 src3 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas3 casc3 cgate src3 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout3 segout segtb4 casc3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus3 segbus segsel3 casc3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump3 segdump segt3 casc3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 4
xseg4 src4 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas4 casc4 cgate src4 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout4 segout segtb5 casc4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus4 segbus segsel4 casc4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump4 segdump segt4 casc4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 5
xseg5 src5 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas5 casc5 cgate src5 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout5 segout segtb6 casc5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus5 segbus segsel5 casc5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump5 segdump segt5 casc5 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 6
xseg6 src6 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas6 casc6 cgate src6 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegout6 segout segtb7 casc6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segout below the code
xsegbus6 segbus segsel6 casc6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump6 segdump segt6 casc6 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* segment 7
xseg7 src7 irefq vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two units, 4 uA, 128 lsb
xcas7 casc7 cgate src7 vdd sg13_lv_pmos w=12u l=1u ng=1 m=2 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ cascode on cgate, two of the reference's cascode units, so the segment gives the bus and iout the same current
xsegbus7 segbus segtb7 casc7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to the fingers at the code
xsegdump7 segdump segt7 casc7 vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ to segdump above the code

* fingers, in a well tied to segbus
xfin0 fin0 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout0 finout fintb1 fin0 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus0 lsbbus fint1 fin0 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfin1 fin1 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout1 finout fintb2 fin1 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus1 lsbbus finsel1 fin1 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump1 findump fint1 fin1 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin2 fin2 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout2 finout fintb3 fin2 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus2 lsbbus finsel2 fin2 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump2 findump fint2 fin2 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin3 fin3 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout3 finout fintb4 fin3 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus3 lsbbus finsel3 fin3 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump3 findump fint3 fin3 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin4 fin4 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout4 finout fintb5 fin4 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus4 lsbbus finsel4 fin4 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump4 findump fint4 fin4 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin5 fin5 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout5 finout fintb6 fin5 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus5 lsbbus finsel5 fin5 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump5 findump fint5 fin5 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin6 fin6 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinout6 finout fintb7 fin6 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to finout below the code
xfinbus6 lsbbus finsel6 fin6 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump6 findump fint6 fin6 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code
xfin7 fin7 fgate segbus segbus sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ common gate, 0.5 uA, long so a finger steered to lsbbus keeps its current within 3%
xfinbus7 lsbbus fintb7 fin7 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to the lsb units at the code
xfindump7 findump fint7 fin7 segbus sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ to findump above the code

* lsb units, in a well tied to lsbbus
xlsb0 lsb0 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout0 iout lsbtb1 lsb0 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump0 dump lsbt1 lsb0 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb1 lsb1 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout1 iout lsbtb2 lsb1 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump1 dump lsbt2 lsb1 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb2 lsb2 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout2 iout lsbtb3 lsb2 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump2 dump lsbt3 lsb2 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb3 lsb3 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout3 iout lsbtb4 lsb3 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump3 dump lsbt4 lsb3 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb4 lsb4 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout4 iout lsbtb5 lsb4 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump4 dump lsbt5 lsb4 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb5 lsb5 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout5 iout lsbtb6 lsb5 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump5 dump lsbt6 lsb5 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb6 lsb6 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout6 iout lsbtb7 lsb6 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump6 dump lsbt7 lsb6 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb7 lsb7 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout7 iout lsbtb8 lsb7 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump7 dump lsbt8 lsb7 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb8 lsb8 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout8 iout lsbtb9 lsb8 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump8 dump lsbt9 lsb8 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb9 lsb9 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout9 iout lsbtb10 lsb9 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump9 dump lsbt10 lsb9 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb10 lsb10 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout10 iout lsbtb11 lsb10 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump10 dump lsbt11 lsb10 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb11 lsb11 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout11 iout lsbtb12 lsb11 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump11 dump lsbt12 lsb11 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb12 lsb12 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout12 iout lsbtb13 lsb12 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump12 dump lsbt13 lsb12 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb13 lsb13 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout13 iout lsbtb14 lsb13 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump13 dump lsbt14 lsb13 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb14 lsb14 lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, wide for weak inversion and a small vdsat
xlsbout14 iout lsbtb15 lsb14 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to iout below the code, wide because its source sits only about 0.6 V above its gate
xlsbdump14 dump lsbt15 lsb14 lsbbus sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ to the dump otherwise
xlsb15 dump lgate lsbbus lsbbus sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ common gate, 31 nA, the carry's remainder, always dumped

* switch charge cancellation
* an lsb switch that turns off pushes its overlap charge into iout, about 10 fC when fifteen units leave at
* a carry. a half-width device on iout, gated by the complement, takes it back.
xlsbdummy0 iout lsbt1 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy1 iout lsbt2 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy2 iout lsbt3 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy3 iout lsbt4 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy4 iout lsbt5 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy5 iout lsbt6 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy6 iout lsbt7 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy7 iout lsbt8 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy8 iout lsbt9 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy9 iout lsbt10 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy10 iout lsbt11 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy11 iout lsbt12 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy12 iout lsbt13 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy13 iout lsbt14 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch
xlsbdummy14 iout lsbt15 iout vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ half of an lsb switch

* reference filter
* every copy of the diode but the long ones of the bus drops takes its gate from irefq, behind a low-pass near
* 16 khz, so the noise of the bias block and of the diode reaches the ring only where the loop's integral path
* tracks it. a code step does not move irefq, only a range step does, and the switch bypasses the filter then.
* the switch is released slowly, so its channel charge and the leakage drop across the resistor settle while it
* still conducts. the filter sits after every other device of the core, so their mismatch draws stay as before.
xfilter iref irefq vss rhigh w=0.5u l=175u $ about 0.5 Mohm: the copies' gate leakage drops 0.05 to 0.6 % of the current across it, which a bypass removes; a smaller one raises the pole and the loop's wander
xfiltercap irefq vdd cap_cmim w=115u l=115u $ about 20 pf, to vdd so the copies hold their vsg against supply steps; a larger one slows the bypass at ss and -40 c
xbypass irefq hold iref vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ wide, because its gate sits only about 0.6 V below iref at ss and -40 C
xbypassinv fast fastb vdd vss sg13g2_inv_1 $ drives the switch's gate down at once
xbypasson hold fast vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ turns the switch on within about 20 ns of a range change
xbypassoff vdd hold vss rhigh w=0.5u l=350u $ about 1 Mohm, releases the switch over about 1 us, so its channel charge drains into iref and not onto irefq
xbypassslow hold vdd cap_cmim w=28u l=28u $ about 1.2 pf with the switch's gate
xcgatecap cgate vdd cap_cmim w=58u l=58u $ about 5 pf, the cascode gate's own noise reaches every unit through its low drain voltage

* wire loads, estimated
cw_iref iref vss 5f
cw_irefq irefq vss 5f
cw_iout iout vss 3f
cw_segbus segbus vss 3f
cw_lsbbus lsbbus vss 3f
.ends idac_core
