.subckt demux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd vss

* single-phase flop, inverting output
.subckt demux_flop d qb ck vdd vss
xp1 n1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack, wide to pass a one in half a ring period
xp2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack, off while ck is high
xn3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input pull-down, one device against the p stack
xp4 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ precharge of y while ck is low
xn5 y x n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ evaluate stack, discharges y within 50 ps of the edge
xn6 n2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ evaluate stack, discharges y within 50 ps of the edge
xp7 qb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ output pull-up, one flop or driver input
xn8 qb ck n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ output stack, holds qb while ck is low
xn9 n3 y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ output stack, holds qb while ck is low
.ends demux_flop

* divider flop with reset
.subckt demux_divide qb ck rst vdd vss
xp1 n1 qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack, as the data flop
xp2 x ck n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input stack, same clock load as a data flop
xn3 x qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input pull-down, as the data flop
xp4 y ck vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u $ precharge of y, as the data flop
xn5 y x n2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ evaluate stack, as the data flop
xn6 n2 ck vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ evaluate stack, as the data flop
xp7 qb y n4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ output pull-up, widened for its reset stack and the clock tree
xp7r n4 rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ reset stack, opens the pull-up during reset
xn8 qb ck n3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ output stack, as the data flop
xn9 n3 y vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ output stack, as the data flop
xnr qb rst vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u $ reset pull-down, clears qb without a clock
.ends demux_divide

* phase inverter
.subckt demux_clock ph ck vdd vss
xn ck ph vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ eight flop clocks, about 25 fF, in 40 ps
xp ck ph vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ eight flop clocks, p twice n for equal edges
.ends demux_clock

* dummy flop clock load
.subckt demux_dummy ck vdd vss
xcn vss ck vss vss sg13_lv_nmos w=1.6u l=0.13u ng=2 as=0.54p ad=0.3p ps=4.48u pd=2.36u $ n gate area of one flop on ck
xcp vdd ck vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=2 as=0.54p ad=0.3p ps=4.48u pd=2.36u $ p gate area of one flop on ck
.ends demux_dummy

* inverting line driver
.subckt demux_invert a y vdd vss
xn y a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 20 fF in about 60 ps
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ drives 20 fF in about 60 ps
.ends demux_invert

* buffering line driver
.subckt demux_drive a y vdd vss
xan ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ first stage, light load on a dynamic flop output
xap ab a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first stage, p twice n
xyn y ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives 20 fF in about 60 ps
xyp y ab vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ drives 20 fF in about 60 ps
.ends demux_drive

* phase inverters and dummies
* an inverted phase rises with its complement, so c2 samples at ph6 and c6 at ph2
xc0 ph0 c0 vdd vss demux_clock
xc1 ph1 c1 vdd vss demux_clock
xc2 ph2 c2 vdd vss demux_clock
xc3 ph3 c3 vdd vss demux_clock
xc4 ph4 c4 vdd vss demux_clock
xc5 ph5 c5 vdd vss demux_clock
xc6 ph6 c6 vdd vss demux_clock
xc7 ph7 c7 vdd vss demux_clock
xl0 c0 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase
xl1 c1 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase
xl2 c2 vdd vss demux_dummy m=3 $ three dummies beside four data flops and the ring/2 flop
xl3 c3 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase
xl4 c4 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase
xl5 c5 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase
xl7 c7 vdd vss demux_dummy m=8 $ eight dummies, no data flops on this phase

* reset
xrn rst rstn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset inverter, two divider gates
xrp rst rstn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset inverter, p twice n

* first half, ph6 then ph2
xa0 d0 a0 c2 vdd vss demux_flop
xa1 e0 a1 c2 vdd vss demux_flop
xa2 d1 a2 c2 vdd vss demux_flop
xa3 e1 a3 c2 vdd vss demux_flop
xw0 a0 w0 c6 vdd vss demux_flop
xw1 a1 w1 c6 vdd vss demux_flop
xw2 a2 w2 c6 vdd vss demux_flop
xw3 a3 w3 c6 vdd vss demux_flop

* second half at ph2
xw4 d2 w4 c6 vdd vss demux_flop
xw5 e2 w5 c6 vdd vss demux_flop
xw6 d3 w6 c6 vdd vss demux_flop
xw7 e3 w7 c6 vdd vss demux_flop

* dividers and clk250 buffers
xdiv2 q250 c2 rst vdd vss demux_divide
xtn c250b q250 vss vss sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ clk250 falling-edge clock, sixteen flops
xtp c250b q250 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ clk250 falling-edge clock, sixteen flops
xun c250 c250b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ clk250 rising-edge clock, nine flops
xup c250 c250b vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ clk250 rising-edge clock, nine flops
xdiv4 q125 c250 rst vdd vss demux_divide
xo250 q250 clk250 vdd vss demux_drive
xo125 q125 clk125 vdd vss demux_drive

* hold at clk250 rising
xf0 w0 f0 c250 vdd vss demux_flop
xf1 w1 f1 c250 vdd vss demux_flop
xf2 w2 f2 c250 vdd vss demux_flop
xf3 w3 f3 c250 vdd vss demux_flop
xf4 w4 f4 c250 vdd vss demux_flop
xf5 w5 f5 c250 vdd vss demux_flop
xf6 w6 f6 c250 vdd vss demux_flop
xf7 w7 f7 c250 vdd vss demux_flop

* output flops at clk250 falling
xq0 f0 o0 c250b vdd vss demux_flop
xq1 f1 o1 c250b vdd vss demux_flop
xq2 f2 o2 c250b vdd vss demux_flop
xq3 f3 o3 c250b vdd vss demux_flop
xq4 f4 o4 c250b vdd vss demux_flop
xq5 f5 o5 c250b vdd vss demux_flop
xq6 f6 o6 c250b vdd vss demux_flop
xq7 f7 o7 c250b vdd vss demux_flop
xq8 w0 o8 c250b vdd vss demux_flop
xq9 w1 o9 c250b vdd vss demux_flop
xq10 w2 o10 c250b vdd vss demux_flop
xq11 w3 o11 c250b vdd vss demux_flop
xq12 w4 o12 c250b vdd vss demux_flop
xq13 w5 o13 c250b vdd vss demux_flop
xq14 w6 o14 c250b vdd vss demux_flop
xq15 w7 o15 c250b vdd vss demux_flop

* output drivers
* the flops invert, so a bit that passed an odd number of them gets an inverting driver
xy0 o0 dq0 vdd vss demux_drive
xy1 o1 eq0 vdd vss demux_drive
xy2 o2 dq1 vdd vss demux_drive
xy3 o3 eq1 vdd vss demux_drive
xy4 o4 dq2 vdd vss demux_invert
xy5 o5 eq2 vdd vss demux_invert
xy6 o6 dq3 vdd vss demux_invert
xy7 o7 eq3 vdd vss demux_invert
xy8 o8 dq4 vdd vss demux_invert
xy9 o9 eq4 vdd vss demux_invert
xy10 o10 dq5 vdd vss demux_invert
xy11 o11 eq5 vdd vss demux_invert
xy12 o12 dq6 vdd vss demux_drive
xy13 o13 eq6 vdd vss demux_drive
xy14 o14 dq7 vdd vss demux_drive
xy15 o15 eq7 vdd vss demux_drive
.ends demux
