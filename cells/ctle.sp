.subckt ctle inp inn vtt outp outn cal ibias vdd vss

* cal inverter
xmcalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives four switch gates only
xmcaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half the pmos, the load is light

* series input switches
xmsp_p inp cal gp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ about 600 ohm with xmsp_n at 0.8 V, pole near 5 GHz with the gate
xmsp_n inp calb gp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ only 0.4 V of drive, helps on the low side of the swing
xmsn_p inn cal gn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ about 600 ohm with xmsn_n at 0.8 V, pole near 5 GHz with the gate
xmsn_n inn calb gn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ only 0.4 V of drive, helps on the low side of the swing

* gate ties to vtt
xmtp_p gp calb vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the gate at dc only, small for low gate capacitance
xmtp_n gp cal vtt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the gate at dc only, small for low gate capacitance
xmtn_p gn calb vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the gate at dc only, small for low gate capacitance
xmtn_n gn cal vtt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ holds the gate at dc only, small for low gate capacitance

* input pair
xm1 outn gp sp vss sg13_lv_nmos w=40u l=0.18u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 8 mS at 0.8 mA, l above minimum for a lower threshold
xm2 outp gn sn vss sg13_lv_nmos w=40u l=0.18u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u $ 8 mS at 0.8 mA, l above minimum for a lower threshold

* loads
xrlp vdd outn vss rppd w=4u l=7u $ about 470 ohm for an output near 0.82 V, 4 um wide for the current density
xrln vdd outp vss rppd w=4u l=7u $ about 470 ohm for an output near 0.82 V, 4 um wide for the current density

* rc degeneration
xrs sp sn vss rppd w=2u l=5u $ about 680 ohm, gm rs / 2 near 2.7 sets the peaking
xcs sp sn cap_cmim w=26u l=26u $ about 1 pF, zero near 230 MHz

* tail mirror, 1:9
xmd ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u $ tail unit, takes 100 uA from the bias block
xmtp sp ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 m=9 as=5.76p ad=4.56p ps=34.9u pd=26.3u $ nine units, 0.8 mA, wide to stay saturated at slow
xmtn sn ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 m=9 as=5.76p ad=4.56p ps=34.9u pd=26.3u $ nine units, 0.8 mA, wide to stay saturated at slow

* wire loads, estimated
cw_gp gp vss 10f $ estimate, gate node
cw_gn gn vss 10f $ estimate, gate node
cw_sp sp vss 10f $ estimate, source node
cw_sn sn vss 10f $ estimate, source node
cw_outp outp vss 10f $ estimate inside the cell, the slicer bus is added in the lane
cw_outn outn vss 10f $ estimate inside the cell, the slicer bus is added in the lane
.ends ctle
