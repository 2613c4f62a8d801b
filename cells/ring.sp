.subckt ring iin en kick b0 b1 b2 b3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd vss

* starving bias
xbdiode iin iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight units of about 13 uA, 104 uA at mid-scale of range 4
xbleg vbp iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ thirty-two units, four times iin into the pmos diode to speed vbp after a code step, which the frequency follows with a time constant of about 2.6 ns at slow
xbpdiode vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=32 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ thirty-two units of about 13 uA, its gm against the 200 starving units' gates sets how fast vbp follows a code step

* enable
xeninvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives one gate
xeninvp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, drives one gate
xenn iin enb vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds iin near vss against the full idac current, so no starving device conducts
xenp vbp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls vbp to vdd once the leg is off, so the pmos starving devices stop too

* kick and band inverters
xkinvn kickb kick vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, drives one gate
xkinvp kickb kick vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum, drives one gate
xbinvn0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives eight switch gates, static
xbinvp0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives eight switch gates, static
xbinvn1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives eight switch gates, static
xbinvp1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives eight switch gates, static
xbinvn2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives eight switch gates, static
xbinvp2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives eight switch gates, static
xbinvn3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives eight switch gates, static
xbinvp3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives eight switch gates, static

* stage 0 p half
xspp0 top_p0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpp0 p0 n3 top_p0 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnp0 p0 n3 bot_p0 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnp0 bot_p0 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspp0 ltop_p0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpp0 p0 n0 ltop_p0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnp0 p0 n0 lbot_p0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnp0 lbot_p0 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknp0 p0 kick vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak kick, long so it only tilts the stage
xkpp0 p0 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0p0 p0 cb0p0 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0p0 p0 b0 cb0p0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0p0 cb0p0 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1p0 p0 cb1p0 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1p0 p0 b1 cb1p0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1p0 cb1p0 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2p0 p0 cb2p0 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2p0 p0 b2 cb2p0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2p0 cb2p0 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3p0 p0 cb3p0 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3p0 p0 b3 cb3p0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3p0 cb3p0 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 0 n half
xspn0 top_n0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpn0 n0 p3 top_n0 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnn0 n0 p3 bot_n0 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnn0 bot_n0 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspn0 ltop_n0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpn0 n0 p0 ltop_n0 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnn0 n0 p0 lbot_n0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnn0 lbot_n0 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknn0 n0 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpn0 n0 kickb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak kick, long so it only tilts the stage
xcb0n0 n0 cb0n0 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0n0 n0 b0 cb0n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0n0 cb0n0 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1n0 n0 cb1n0 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1n0 n0 b1 cb1n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1n0 cb1n0 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2n0 n0 cb2n0 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2n0 n0 b2 cb2n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2n0 cb2n0 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3n0 n0 cb3n0 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3n0 n0 b3 cb3n0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3n0 cb3n0 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 1 p half
xspp1 top_p1 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpp1 p1 p0 top_p1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnp1 p1 p0 bot_p1 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnp1 bot_p1 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspp1 ltop_p1 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpp1 p1 n1 ltop_p1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnp1 p1 n1 lbot_p1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnp1 lbot_p1 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknp1 p1 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpp1 p1 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0p1 p1 cb0p1 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0p1 p1 b0 cb0p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0p1 cb0p1 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1p1 p1 cb1p1 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1p1 p1 b1 cb1p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1p1 cb1p1 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2p1 p1 cb2p1 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2p1 p1 b2 cb2p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2p1 cb2p1 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3p1 p1 cb3p1 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3p1 p1 b3 cb3p1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3p1 cb3p1 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 1 n half
xspn1 top_n1 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpn1 n1 n0 top_n1 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnn1 n1 n0 bot_n1 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnn1 bot_n1 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspn1 ltop_n1 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpn1 n1 p1 ltop_n1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnn1 n1 p1 lbot_n1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnn1 lbot_n1 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknn1 n1 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpn1 n1 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0n1 n1 cb0n1 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0n1 n1 b0 cb0n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0n1 cb0n1 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1n1 n1 cb1n1 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1n1 n1 b1 cb1n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1n1 cb1n1 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2n1 n1 cb2n1 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2n1 n1 b2 cb2n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2n1 cb2n1 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3n1 n1 cb3n1 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3n1 n1 b3 cb3n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3n1 cb3n1 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 2 p half
xspp2 top_p2 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpp2 p2 p1 top_p2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnp2 p2 p1 bot_p2 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnp2 bot_p2 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspp2 ltop_p2 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpp2 p2 n2 ltop_p2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnp2 p2 n2 lbot_p2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnp2 lbot_p2 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknp2 p2 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpp2 p2 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0p2 p2 cb0p2 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0p2 p2 b0 cb0p2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0p2 cb0p2 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1p2 p2 cb1p2 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1p2 p2 b1 cb1p2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1p2 cb1p2 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2p2 p2 cb2p2 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2p2 p2 b2 cb2p2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2p2 cb2p2 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3p2 p2 cb3p2 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3p2 p2 b3 cb3p2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3p2 cb3p2 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 2 n half
xspn2 top_n2 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpn2 n2 n1 top_n2 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnn2 n2 n1 bot_n2 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnn2 bot_n2 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspn2 ltop_n2 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpn2 n2 p2 ltop_n2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnn2 n2 p2 lbot_n2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnn2 lbot_n2 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknn2 n2 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpn2 n2 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0n2 n2 cb0n2 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0n2 n2 b0 cb0n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0n2 cb0n2 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1n2 n2 cb1n2 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1n2 n2 b1 cb1n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1n2 cb1n2 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2n2 n2 cb2n2 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2n2 n2 b2 cb2n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2n2 cb2n2 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3n2 n2 cb3n2 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3n2 n2 b3 cb3n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3n2 cb3n2 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 3 p half
xspp3 top_p3 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpp3 p3 p2 top_p3 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnp3 p3 p2 bot_p3 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnp3 bot_p3 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspp3 ltop_p3 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpp3 p3 n3 ltop_p3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnp3 p3 n3 lbot_p3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnp3 lbot_p3 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknp3 p3 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpp3 p3 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0p3 p3 cb0p3 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0p3 p3 b0 cb0p3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0p3 cb0p3 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1p3 p3 cb1p3 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1p3 p3 b1 cb1p3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1p3 cb1p3 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2p3 p3 cb2p3 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2p3 p3 b2 cb2p3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2p3 cb2p3 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3p3 p3 cb3p3 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3p3 p3 b3 cb3p3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3p3 cb3p3 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* stage 3 n half
xspn3 top_n3 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=20 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xmpn3 n3 n2 top_n3 vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide so the starving device alone sets the current
xmnn3 n3 n2 bot_n3 vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide so the starving device alone sets the current
xsnn3 bot_n3 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twenty units, 260 uA at mid-scale of range 4, for the drawn ring's node wiring
xlspn3 ltop_n3 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.5u ng=1 m=5 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ five units, latch at a quarter of the stage current
xlpn3 n3 p3 ltop_n3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, keeps the latch weaker than the stage
xlnn3 n3 p3 lbot_n3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, keeps the latch weaker than the stage
xlsnn3 lbot_n3 iin vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=5 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ five units, latch at a quarter of the stage current
xknn3 n3 vss vss vss sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xkpn3 n3 vdd vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ dummy kick, equal load on every node
xcb0n3 n3 cb0n3 cap_cmim w=1.3u l=1.3u m=1 $ band unit, binary weight, about 3% of the node
xeq0n3 n3 b0 cb0n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw0n3 cb0n3 bb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb1n3 n3 cb1n3 cap_cmim w=1.3u l=1.3u m=2 $ band unit, binary weight, about 3% of the node
xeq1n3 n3 b1 cb1n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw1n3 cb1n3 bb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb2n3 n3 cb2n3 cap_cmim w=1.3u l=1.3u m=4 $ band unit, binary weight, about 3% of the node
xeq2n3 n3 b2 cb2n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw2n3 cb2n3 bb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance
xcb3n3 n3 cb3n3 cap_cmim w=1.3u l=1.3u m=8 $ band unit, binary weight, about 3% of the node
xeq3n3 n3 b3 cb3n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, holds an off unit's plate at its node's level, which would otherwise creep for microseconds
xsw3n3 cb3n3 bb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ band switch, 3 ps with its unit, small off capacitance

* phase buffer 0
xban0 pa0 n0 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap0 pa0 n0 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn0 pb0 pa0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp0 pb0 pa0 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn0 ph0 pb0 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp0 ph0 pb0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 1
xban1 pa1 p1 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap1 pa1 p1 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn1 pb1 pa1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp1 pb1 pa1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn1 ph1 pb1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp1 ph1 pb1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 2
xban2 pa2 n2 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap2 pa2 n2 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn2 pb2 pa2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp2 pb2 pa2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn2 ph2 pb2 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp2 ph2 pb2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 3
xban3 pa3 p3 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap3 pa3 p3 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn3 pb3 pa3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp3 pb3 pa3 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn3 ph3 pb3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp3 ph3 pb3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 4
xban4 pa4 p0 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap4 pa4 p0 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn4 pb4 pa4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp4 pb4 pa4 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn4 ph4 pb4 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp4 ph4 pb4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 5
xban5 pa5 n1 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap5 pa5 n1 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn5 pb5 pa5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp5 pb5 pa5 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn5 ph5 pb5 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp5 ph5 pb5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 6
xban6 pa6 p2 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap6 pa6 p2 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn6 pb6 pa6 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp6 pb6 pa6 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn6 ph6 pb6 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp6 ph6 pb6 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

* phase buffer 7
xban7 pa7 n3 vss vss sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbap7 pa7 n3 vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ first inverter, 0.3 um long with about five times the first gate area, against threshold mismatch on the slow ring node
xbbn7 pb7 pa7 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ taper of three
xbbp7 pb7 pa7 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ taper of three
xbcn7 ph7 pb7 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow
xbcp7 ph7 pb7 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ slicer clock, its equal load and 20 fF of wire under 50 ps at slow

.ends ring
