* ctle: source-degenerated nmos stage with series input switches for calibration
.subckt ctle inp inn vtt outp outn cal ibias vdd vss

* cal inverter
xmcalp calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* drives four small switch gates only
xmcaln calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half the pmos, the load is light

* series input switches, on while cal = 0
xmsp_p inp cal gp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* about 600 ohm with xmsp_n at 0.8 V, a pole near 5 GHz against the gate
xmsp_n inp calb gp vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* only 0.4 V of drive at 0.8 V, helps the pmos on the low side of the swing
xmsn_p inn cal gn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
* as xmsp_p
xmsn_n inn calb gn vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* as xmsp_n

* gate ties to vtt, on while cal = 1
xmtp_p gp calb vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the gate at dc only, small to keep gate capacitance low
xmtp_n gp cal vtt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xmtp_p
xmtn_p gn calb vtt vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xmtp_p
xmtn_n gn cal vtt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* as xmtp_p

* input pair
xm1 outn gp sp vss sg13_lv_nmos w=40u l=0.18u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* 8 mS at 0.8 mA with the source near 0.24 V, l above minimum for a lower threshold
xm2 outp gn sn vss sg13_lv_nmos w=40u l=0.18u ng=8 as=9.1p ad=7.6p ps=53.6u pd=43u
* as xm1

* loads
xrlp vdd outn vss rppd w=4u l=7u
* about 470 ohm, drops 0.38 V at 0.8 mA for an output common mode near 0.82 V
xrln vdd outp vss rppd w=4u l=7u
* as xrlp, 4 um wide for the current density

* rc degeneration
xrs sp sn vss rppd w=2u l=5u
* about 680 ohm, gm rs / 2 near 2.7 sets the peaking
xcs sp sn cap_cmim w=26u l=26u
* about 1 pF, puts the zero near 230 MHz

* tail mirror, 1:9
xmd ibias ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 as=5.76p ad=4.56p ps=34.9u pd=26.3u
* unit of the tails, 100 uA from the bias block
xmtp sp ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 m=9 as=5.76p ad=4.56p ps=34.9u pd=26.3u
* nine units, 0.8 mA, wide so that it stays saturated with 0.2 V across it at slow
xmtn sn ibias vss vss sg13_lv_nmos w=24u l=0.5u ng=6 m=9 as=5.76p ad=4.56p ps=34.9u pd=26.3u
* as xmtp

* wire loads, estimated
cw_gp gp vss 10f
cw_gn gn vss 10f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_outp outp vss 10f
cw_outn outn vss 10f
.ends ctle
