* gauro lane: every block of the slice with estimated wire loads between them
.subckt lane padp padn refclk por_n vdd vss

* supply of each block, sensed for the energy figure
* each sense source reads negative while its block draws current, as a supply does
vsense_term vdd_term vdd 0
vsense_ctle vdd_ctle vdd 0
vsense_bias vdd_bias vdd 0
vsense_slicers vdd_slicers vdd 0
vsense_ring vdd_ring vdd 0
vsense_idac vdd_idac vdd 0
vsense_demux vdd_demux vdd 0
vsense_logic vdd_logic vdd 0

* front end
xterm padp padn inp inn vtt vdd_term vss rx_term
xbias ictle iref vdd_bias vss bias
xctle inp inn vtt outp outn cal ictle vdd_ctle vss ctle

* slicers, data on even phases and edges on odd ones
xs0 outp outn ph0 d0 d0b s0t0 s0t1 s0t2 s0t3 s0t4 s0t5 vdd_slicers vss slicer
xs1 outp outn ph2 d1 d1b s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 vdd_slicers vss slicer
xs2 outp outn ph4 d2 d2b s2t0 s2t1 s2t2 s2t3 s2t4 s2t5 vdd_slicers vss slicer
xs3 outp outn ph6 d3 d3b s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 vdd_slicers vss slicer
xs4 outp outn ph1 e0 e0b s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 vdd_slicers vss slicer
xs5 outp outn ph3 e1 e1b s5t0 s5t1 s5t2 s5t3 s5t4 s5t5 vdd_slicers vss slicer
xs6 outp outn ph5 e2 e2b s6t0 s6t1 s6t2 s6t3 s6t4 s6t5 vdd_slicers vss slicer
xs7 outp outn ph7 e3 e3b s7t0 s7t1 s7t2 s7t3 s7t4 s7t5 vdd_slicers vss slicer

* clocking
xidac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 r0 r1 r2 iout iref vdd_idac vss idac
xring iout ring_en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd_ring vss ring
xdemux d0 d1 d2 d3 e0 e1 e2 e3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 rstn
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5 eq6 eq7 clk250 clk125 vdd_demux vss demux

* logic with its kit cells
xlogic refclk por_n clk250 clk125 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 eq0 eq1 eq2 eq3 eq4 eq5
+ eq6 eq7 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 r0 r1 r2 kick ring_en cal
+ rstn s0t0 s0t1 s0t2 s0t3 s0t4 s0t5 s1t0 s1t1 s1t2 s1t3 s1t4 s1t5 s2t0 s2t1 s2t2 s2t3 s2t4
+ s2t5 s3t0 s3t1 s3t2 s3t3 s3t4 s3t5 s4t0 s4t1 s4t2 s4t3 s4t4 s4t5 s5t0 s5t1 s5t2 s5t3 s5t4
+ s5t5 s6t0 s6t1 s6t2 s6t3 s6t4 s6t5 s7t0 s7t1 s7t2 s7t3 s7t4 s7t5 vdd_logic vss rx_logic_io

* wire loads, estimated
* ctle output bus past eight slicers, 150 um a side
cw_outp outp vss 30f
cw_outn outn vss 30f
* vtt and bias lines, 60 to 200 um
cw_vtt vtt vss 10f
cw_ictle ictle vss 15f
cw_iref iref vss 30f
* dac line from idac to the ring diode, 50 um
cw_iout iout vss 10f
* phase lines from the ring buffers to a slicer and the demux, 100 um each
cw_ph0 ph0 vss 20f
cw_ph1 ph1 vss 20f
cw_ph2 ph2 vss 20f
cw_ph3 ph3 vss 20f
cw_ph4 ph4 vss 20f
cw_ph5 ph5 vss 20f
cw_ph6 ph6 vss 20f
cw_ph7 ph7 vss 20f
* slicer outputs to the demux, 80 um, and unused qb stubs
cw_d0 d0 vss 15f
cw_d1 d1 vss 15f
cw_d2 d2 vss 15f
cw_d3 d3 vss 15f
cw_e0 e0 vss 15f
cw_e1 e1 vss 15f
cw_e2 e2 vss 15f
cw_e3 e3 vss 15f
cw_d0b d0b vss 2f
cw_d1b d1b vss 2f
cw_d2b d2b vss 2f
cw_d3b d3b vss 2f
cw_e0b e0b vss 2f
cw_e1b e1b vss 2f
cw_e2b e2b vss 2f
cw_e3b e3b vss 2f
* demux outputs and divided clocks to the logic, 100 um
cw_dq0 dq0 vss 15f
cw_dq1 dq1 vss 15f
cw_dq2 dq2 vss 15f
cw_dq3 dq3 vss 15f
cw_dq4 dq4 vss 15f
cw_dq5 dq5 vss 15f
cw_dq6 dq6 vss 15f
cw_dq7 dq7 vss 15f
cw_eq0 eq0 vss 15f
cw_eq1 eq1 vss 15f
cw_eq2 eq2 vss 15f
cw_eq3 eq3 vss 15f
cw_eq4 eq4 vss 15f
cw_eq5 eq5 vss 15f
cw_eq6 eq6 vss 15f
cw_eq7 eq7 vss 15f
cw_clk250 clk250 vss 20f
cw_clk125 clk125 vss 20f
* control bits from the logic's buffers, 200 um each
cw_cal cal vss 30f
cw_kick kick vss 30f
cw_ring_en ring_en vss 30f
cw_rstn rstn vss 30f
cw_b0 b0 vss 30f
cw_b1 b1 vss 30f
cw_b2 b2 vss 30f
cw_b3 b3 vss 30f
cw_c0 c0 vss 30f
cw_c1 c1 vss 30f
cw_c2 c2 vss 30f
cw_c3 c3 vss 30f
cw_c4 c4 vss 30f
cw_c5 c5 vss 30f
cw_c6 c6 vss 30f
cw_c7 c7 vss 30f
cw_c8 c8 vss 30f
cw_c9 c9 vss 30f
cw_r0 r0 vss 30f
cw_r1 r1 vss 30f
cw_r2 r2 vss 30f
cw_s0t0 s0t0 vss 30f
cw_s0t1 s0t1 vss 30f
cw_s0t2 s0t2 vss 30f
cw_s0t3 s0t3 vss 30f
cw_s0t4 s0t4 vss 30f
cw_s0t5 s0t5 vss 30f
cw_s1t0 s1t0 vss 30f
cw_s1t1 s1t1 vss 30f
cw_s1t2 s1t2 vss 30f
cw_s1t3 s1t3 vss 30f
cw_s1t4 s1t4 vss 30f
cw_s1t5 s1t5 vss 30f
cw_s2t0 s2t0 vss 30f
cw_s2t1 s2t1 vss 30f
cw_s2t2 s2t2 vss 30f
cw_s2t3 s2t3 vss 30f
cw_s2t4 s2t4 vss 30f
cw_s2t5 s2t5 vss 30f
cw_s3t0 s3t0 vss 30f
cw_s3t1 s3t1 vss 30f
cw_s3t2 s3t2 vss 30f
cw_s3t3 s3t3 vss 30f
cw_s3t4 s3t4 vss 30f
cw_s3t5 s3t5 vss 30f
cw_s4t0 s4t0 vss 30f
cw_s4t1 s4t1 vss 30f
cw_s4t2 s4t2 vss 30f
cw_s4t3 s4t3 vss 30f
cw_s4t4 s4t4 vss 30f
cw_s4t5 s4t5 vss 30f
cw_s5t0 s5t0 vss 30f
cw_s5t1 s5t1 vss 30f
cw_s5t2 s5t2 vss 30f
cw_s5t3 s5t3 vss 30f
cw_s5t4 s5t4 vss 30f
cw_s5t5 s5t5 vss 30f
cw_s6t0 s6t0 vss 30f
cw_s6t1 s6t1 vss 30f
cw_s6t2 s6t2 vss 30f
cw_s6t3 s6t3 vss 30f
cw_s6t4 s6t4 vss 30f
cw_s6t5 s6t5 vss 30f
cw_s7t0 s7t0 vss 30f
cw_s7t1 s7t1 vss 30f
cw_s7t2 s7t2 vss 30f
cw_s7t3 s7t3 vss 30f
cw_s7t4 s7t4 vss 30f
cw_s7t5 s7t5 vss 30f
.ends lane
