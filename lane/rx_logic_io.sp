.subckt rx_logic_io refclk por_n clk250 clk125 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4
+ eq5 eq6 eq7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 r0 r1 r2 kick ring_en cal rstn s0t0 s0t1
+ s0t2 s0t3 s0t4 s0t5 s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 s2t0 s2t1 s2t2 s2t3 s2t4 s2t5 s3t0 s3t1 s3t2
+ s3t3 s3t4 s3t5 s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 s5t0 s5t1 s5t2 s5t3 s5t4 s5t5 s6t0 s6t1 s6t2 s6t3
+ s6t4 s6t5 s7t0 s7t1 s7t2 s7t3 s7t4 s7t5 vdd vss

* receivers, one gate load on every clock and demux output
xr_refclk refclk_r refclk vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_por_n por_n_r por_n vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_clk250 clk250_r clk250 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_clk125 clk125_r clk125 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq0 dq0_r dq0 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq1 dq1_r dq1 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq2 dq2_r dq2 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq3 dq3_r dq3 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq4 dq4_r dq4 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq5 dq5_r dq5 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq6 dq6_r dq6 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_dq7 dq7_r dq7 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq0 eq0_r eq0 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq1 eq1_r eq1 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq2 eq2_r eq2 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq3 eq3_r eq3 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq4 eq4_r eq4 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq5 eq5_r eq5 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq6 eq6_r eq6 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin
xr_eq7 eq7_r eq7 vdd vss sg13g2_buf_1 $ unit receiver, same load as a logic input pin

* bridges and the logic
aadc [ refclk_r por_n_r clk250_r clk125_r dq0_r dq1_r dq2_r dq3_r dq4_r dq5_r dq6_r dq7_r eq0_r
+ eq1_r eq2_r eq3_r eq4_r eq5_r eq6_r eq7_r ]
+ [ refclk_d por_n_d clk250_d clk125_d dq0_d dq1_d dq2_d dq3_d dq4_d dq5_d dq6_d dq7_d eq0_d eq1_d
+ eq2_d eq3_d eq4_d eq5_d eq6_d eq7_d ] logic_adc
acore [ refclk_d por_n_d clk250_d clk125_d dq0_d dq1_d dq2_d dq3_d dq4_d dq5_d dq6_d dq7_d eq0_d
+ eq1_d eq2_d eq3_d eq4_d eq5_d eq6_d eq7_d ]
+ [ c0_o c1_o c2_o c3_o c4_o c5_o c6_o c7_o c8_o c9_o b0_o b1_o b2_o b3_o r0_o r1_o r2_o kick_o
+ ring_en_o cal_o rstn_o s0t0_o s0t1_o s0t2_o s0t3_o s0t4_o s0t5_o s1t0_o s1t1_o s1t2_o s1t3_o
+ s1t4_o s1t5_o s2t0_o s2t1_o s2t2_o s2t3_o s2t4_o s2t5_o s3t0_o s3t1_o s3t2_o s3t3_o s3t4_o s3t5_o
+ s4t0_o s4t1_o s4t2_o s4t3_o s4t4_o s4t5_o s5t0_o s5t1_o s5t2_o s5t3_o s5t4_o s5t5_o s6t0_o s6t1_o
+ s6t2_o s6t3_o s6t4_o s6t5_o s7t0_o s7t1_o s7t2_o s7t3_o s7t4_o s7t5_o ] logic_core
adac [ c0_o c1_o c2_o c3_o c4_o c5_o c6_o c7_o c8_o c9_o b0_o b1_o b2_o b3_o r0_o r1_o r2_o kick_o
+ ring_en_o cal_o rstn_o s0t0_o s0t1_o s0t2_o s0t3_o s0t4_o s0t5_o s1t0_o s1t1_o s1t2_o s1t3_o
+ s1t4_o s1t5_o s2t0_o s2t1_o s2t2_o s2t3_o s2t4_o s2t5_o s3t0_o s3t1_o s3t2_o s3t3_o s3t4_o s3t5_o
+ s4t0_o s4t1_o s4t2_o s4t3_o s4t4_o s4t5_o s5t0_o s5t1_o s5t2_o s5t3_o s5t4_o s5t5_o s6t0_o s6t1_o
+ s6t2_o s6t3_o s6t4_o s6t5_o s7t0_o s7t1_o s7t2_o s7t3_o s7t4_o s7t5_o ]
+ [ c0_a c1_a c2_a c3_a c4_a c5_a c6_a c7_a c8_a c9_a b0_a b1_a b2_a b3_a r0_a r1_a r2_a kick_a
+ ring_en_a cal_a rstn_a s0t0_a s0t1_a s0t2_a s0t3_a s0t4_a s0t5_a s1t0_a s1t1_a s1t2_a s1t3_a
+ s1t4_a s1t5_a s2t0_a s2t1_a s2t2_a s2t3_a s2t4_a s2t5_a s3t0_a s3t1_a s3t2_a s3t3_a s3t4_a s3t5_a
+ s4t0_a s4t1_a s4t2_a s4t3_a s4t4_a s4t5_a s5t0_a s5t1_a s5t2_a s5t3_a s5t4_a s5t5_a s6t0_a s6t1_a
+ s6t2_a s6t3_a s6t4_a s6t5_a s7t0_a s7t1_a s7t2_a s7t3_a s7t4_a s7t5_a ] logic_dac

* equal thresholds keep the bridge from passing x, which Icarus would take as a clock edge
.model logic_adc adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
.model logic_core d_cosim simulation="ivlng" sim_args=["rx_logic_cosim.vvp"] delay=1p
.model logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p

* drivers
xd_c0 c0 c0_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c1 c1 c1_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c2 c2 c2_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c3 c3 c3_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c4 c4 c4_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c5 c5 c5_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c6 c6 c6_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c7 c7 c7_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c8 c8 c8_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_c9 c9 c9_a vdd vss sg13g2_buf_1 $ one dac decoder gate, static between updates
xd_b0 b0 b0_a vdd vss sg13g2_buf_4 $ band switches on all eight ring nodes
xd_b1 b1 b1_a vdd vss sg13g2_buf_4 $ band switches on all eight ring nodes
xd_b2 b2 b2_a vdd vss sg13g2_buf_4 $ band switches on all eight ring nodes
xd_b3 b3 b3_a vdd vss sg13g2_buf_4 $ band switches on all eight ring nodes
xd_r0 r0 r0_a vdd vss sg13g2_buf_1 $ range decoder gates in the idac, static between searches
xd_r1 r1 r1_a vdd vss sg13g2_buf_1 $ range decoder gates in the idac, static between searches
xd_r2 r2 r2_a vdd vss sg13g2_buf_1 $ range decoder gates in the idac, static between searches
xd_kick kick kick_a vdd vss sg13g2_buf_1 $ one kick device in the ring
xd_ring_en ring_en ring_en_a vdd vss sg13g2_buf_1 $ the ring's two enable switches, static between restarts
xd_cal cal cal_a vdd vss sg13g2_buf_4 $ four ctle series switches and their ties
xd_rstn rstn rstn_a vdd vss sg13g2_buf_4 $ reset of both demux dividers
xd_s0t0 s0t0 s0t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s0t1 s0t1 s0t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s0t2 s0t2 s0t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s0t3 s0t3 s0t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s0t4 s0t4 s0t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s0t5 s0t5 s0t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t0 s1t0 s1t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t1 s1t1 s1t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t2 s1t2 s1t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t3 s1t3 s1t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t4 s1t4 s1t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s1t5 s1t5 s1t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t0 s2t0 s2t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t1 s2t1 s2t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t2 s2t2 s2t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t3 s2t3 s2t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t4 s2t4 s2t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s2t5 s2t5 s2t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t0 s3t0 s3t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t1 s3t1 s3t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t2 s3t2 s3t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t3 s3t3 s3t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t4 s3t4 s3t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s3t5 s3t5 s3t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t0 s4t0 s4t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t1 s4t1 s4t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t2 s4t2 s4t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t3 s4t3 s4t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t4 s4t4 s4t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s4t5 s4t5 s4t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t0 s5t0 s5t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t1 s5t1 s5t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t2 s5t2 s5t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t3 s5t3 s5t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t4 s5t4 s5t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s5t5 s5t5 s5t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t0 s6t0 s6t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t1 s6t1 s6t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t2 s6t2 s6t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t3 s6t3 s6t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t4 s6t4 s6t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s6t5 s6t5 s6t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t0 s7t0 s7t0_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t1 s7t1 s7t1_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t2 s7t2 s7t2_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t3 s7t3 s7t3_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t4 s7t4 s7t4_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
xd_s7t5 s7t5 s7t5_a vdd vss sg13g2_buf_1 $ one trim capacitor switch, static
.ends rx_logic_io
