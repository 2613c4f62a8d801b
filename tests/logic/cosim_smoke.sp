rx_logic_io through d_cosim, bits in and dac code out through standard cells
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../../lane/rx_logic_io.sp
.temp 27

vdd vdd 0 {vdd}

* clocks through 50 ohm, clk125 trails clk250 like a divider output
vref refclk_s 0 pulse(0 {vdd} 3n 50p 50p 3.95n 8n)
rref refclk_s refclk 50
v250 clk250_s 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
r250 clk250_s clk250 50
v125 clk125_s 0 pulse(0 {vdd} 1.1n 50p 50p 3.95n 8n)
r125 clk125_s clk125 50
vpor por_s 0 pwl(0 0 20n 0 20.1n {vdd})
rpor por_s por_n 50

* alternating data with every edge sample equal to the later bit, a late clock
xt_dq0 dq0 vdd 0 sg13g2_tielo
xt_dq1 dq1 vdd 0 sg13g2_tiehi
xt_dq2 dq2 vdd 0 sg13g2_tielo
xt_dq3 dq3 vdd 0 sg13g2_tiehi
xt_dq4 dq4 vdd 0 sg13g2_tielo
xt_dq5 dq5 vdd 0 sg13g2_tiehi
xt_dq6 dq6 vdd 0 sg13g2_tielo
xt_dq7 dq7 vdd 0 sg13g2_tiehi
xt_eq0 eq0 vdd 0 sg13g2_tiehi
xt_eq1 eq1 vdd 0 sg13g2_tielo
xt_eq2 eq2 vdd 0 sg13g2_tiehi
xt_eq3 eq3 vdd 0 sg13g2_tielo
xt_eq4 eq4 vdd 0 sg13g2_tiehi
xt_eq5 eq5 vdd 0 sg13g2_tielo
xt_eq6 eq6 vdd 0 sg13g2_tiehi
xt_eq7 eq7 vdd 0 sg13g2_tielo

xlogic refclk por_n clk250 clk125 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 r0 r1 r2 kick ring_en cal rstn
+ s0t0 s0t1 s0t2 s0t3 s0t4 s0t5 s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 s2t0 s2t1 s2t2 s2t3 s2t4 s2t5
+ s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 s5t0 s5t1 s5t2 s5t3 s5t4 s5t5
+ s6t0 s6t1 s6t2 s6t3 s6t4 s6t5 s7t0 s7t1 s7t2 s7t3 s7t4 s7t5 vdd 0 rx_logic_io

* loads, a gate of a few microns on each control line
cload_c0 c0 0 5f
cload_c1 c1 0 5f
cload_c2 c2 0 5f
cload_c3 c3 0 5f
cload_c4 c4 0 5f
cload_c5 c5 0 5f
cload_c6 c6 0 5f
cload_c7 c7 0 5f
cload_c8 c8 0 5f
cload_c9 c9 0 5f
cload_r0 r0 0 5f
cload_r1 r1 0 5f
cload_r2 r2 0 5f

.control
tran 10p 400n 0 20p

foreach net c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 r0 r1 r2 kick ring_en cal rstn s0t0 s0t1 s0t2 s0t3 s0t4 s0t5 s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 s2t0 s2t1 s2t2 s2t3 s2t4 s2t5 s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 s5t0 s5t1 s5t2 s5t3 s5t4 s5t5 s6t0 s6t1 s6t2 s6t3 s6t4 s6t5 s7t0 s7t1 s7t2 s7t3 s7t4 s7t5
  meas tran v_$net find v($net) at=395n
end
meas tran rstn_rise when v(rstn)=0.6 rise=1
meas tran kick_fall when v(kick)=0.6 fall=1
.endc
.end
