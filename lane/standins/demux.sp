* demux stand-in: xspice flops, eight bits a clk250 period, dq0 earliest
.subckt demux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd vss

* inputs
ain [d0 d1 d2 d3 e0 e1 e2 e3 ph0 rstn] [dd0 dd1 dd2 dd3 de0 de1 de2 de3 dph0 drstn] sense
.model sense adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
cph1 ph1 vss 20f
cph2 ph2 vss 20f
cph3 ph3 vss 20f
cph4 ph4 vss 20f
cph5 ph5 vss 20f
cph6 ph6 vss 20f
cph7 ph7 vss 20f
cph0 ph0 vss 20f

* dividers, reset while rstn is low
anot drstn dreset inverter
.model inverter d_inverter(rise_delay=5p fall_delay=5p)
adiv2 one dph0 NULL dreset dclk250 dclk250b toggle
adiv4 one dclk250 NULL dreset dclk125 dclk125b toggle
aone one high
.model high d_pullup
.model toggle d_tff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=10p fall_delay=10p)

* one ring period, then the one before it
ar0 dd0 dph0 NULL NULL r0 r0b flop
ar1 dd1 dph0 NULL NULL r1 r1b flop
ar2 dd2 dph0 NULL NULL r2 r2b flop
ar3 dd3 dph0 NULL NULL r3 r3b flop
ar4 de0 dph0 NULL NULL r4 r4b flop
ar5 de1 dph0 NULL NULL r5 r5b flop
ar6 de2 dph0 NULL NULL r6 r6b flop
ar7 de3 dph0 NULL NULL r7 r7b flop
as0 r0 dph0 NULL NULL s0 s0b flop
as1 r1 dph0 NULL NULL s1 s1b flop
as2 r2 dph0 NULL NULL s2 s2b flop
as3 r3 dph0 NULL NULL s3 s3b flop
as4 r4 dph0 NULL NULL s4 s4b flop
as5 r5 dph0 NULL NULL s5 s5b flop
as6 r6 dph0 NULL NULL s6 s6b flop
as7 r7 dph0 NULL NULL s7 s7b flop
.model flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)

* words move on the falling clk250, so they are settled at its rising edge
aq0 s0 dclk250b NULL NULL q0 q0b flop
aq1 s1 dclk250b NULL NULL q1 q1b flop
aq2 s2 dclk250b NULL NULL q2 q2b flop
aq3 s3 dclk250b NULL NULL q3 q3b flop
aq4 r0 dclk250b NULL NULL q4 q4b flop
aq5 r1 dclk250b NULL NULL q5 q5b flop
aq6 r2 dclk250b NULL NULL q6 q6b flop
aq7 r3 dclk250b NULL NULL q7 q7b flop
ae0 s4 dclk250b NULL NULL f0 f0b flop
ae1 s5 dclk250b NULL NULL f1 f1b flop
ae2 s6 dclk250b NULL NULL f2 f2b flop
ae3 s7 dclk250b NULL NULL f3 f3b flop
ae4 r4 dclk250b NULL NULL f4 f4b flop
ae5 r5 dclk250b NULL NULL f5 f5b flop
ae6 r6 dclk250b NULL NULL f6 f6b flop
ae7 r7 dclk250b NULL NULL f7 f7b flop

* outputs
aout [q0 q1 q2 q3 q4 q5 q6 q7 f0 f1 f2 f3 f4 f5 f6 f7 dclk250 dclk125]
+ [dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)

iload vdd vss 1m
.ends demux
