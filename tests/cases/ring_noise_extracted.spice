* ring input stack, extracted order with sources first
.subckt ring iin en kick b0 ph0 vdd vss
Cw0 iin vbp 1.2e-15
Cw1 vbp vdd 3.4e-15
X7 vdd vbp vbp vdd sg13_lv_pmos ad=5.0e-13 pd=3.1e-06 as=4.8e-13 ps=2.9e-06 w=2.5u l=0.5u m=32
X54 vss iin vbp vss sg13_lv_nmos ad=2.0e-13 pd=1.5e-06 as=1.9e-13 ps=1.4e-06 w=1u l=0.5u m=32
X64 vss iin iin vss sg13_lv_nmos ad=2.3e-13 pd=1.7e-06 as=1.9e-13 ps=1.4e-06 w=1u l=0.5u m=8
X1 vss iin bot_n0 vss sg13_lv_nmos ad=2.0e-13 pd=1.4e-06 as=1.9e-13 ps=1.4e-06 w=1u l=0.5u m=20
X2 top_n0 vbp vdd vdd sg13_lv_pmos ad=4.8e-13 pd=2.9e-06 as=5.0e-13 ps=3.1e-06 w=2.5u l=0.5u m=20
X3 vss enb iin vss sg13_lv_nmos ad=1.4e-12 pd=8.7e-06 as=1.4e-12 ps=8.7e-06 w=4u l=0.13u
X4 vbp en vdd vdd sg13_lv_pmos ad=6.8e-13 pd=4.7e-06 as=6.8e-13 ps=4.7e-06 w=2u l=0.13u
.ends ring
