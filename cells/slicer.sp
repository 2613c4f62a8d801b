.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss

* tail and input pair
xtail tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u $ three times the pair, large overdrive for speed and trim range
xinp xp inp tail vss sg13_lv_nmos w=3u l=0.15u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ about 8 mV offset sigma at about 5 fF input
xinn xn inn tail vss sg13_lv_nmos w=3u l=0.15u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u $ about 8 mV offset sigma at about 5 fF input

* cross-coupled latch
xlnp rn rp xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two thirds of the pair, regenerates without loading xp
xlnn rp rn xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two thirds of the pair, regenerates without loading xn
xlpp rn rp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, only restores the high side
xlpn rp rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, only restores the high side

* precharge
xprn rn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets rn within the 1 ns low phase at slow
xprp rp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets rp within the 1 ns low phase at slow
xpxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ xp must reach vdd before the edge or the offset shifts
xpxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ xn must reach vdd before the edge or the offset shifts

* trim line drivers
* the lines are driven inside the cell so that the trim step does not depend on the outside driver
xibp0 tb0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one unit on the line
xibn0 tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one unit on the line
xitp0 tt0 tb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, one unit on the line
xitn0 tt0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, one unit on the line
xibp1 tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, two units on the line
xibn1 tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, two units on the line
xitp1 tt1 tb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, two units on the line
xitn1 tt1 tb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, two units on the line
xibp2 tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units
xibn2 tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units
xitp2 tt2 tb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units
xitn2 tt2 tb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units
xibp3 tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xibn3 tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike
xitp3 tt3 tb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xitn3 tt3 tb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike
xibp4 tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xibn4 tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike
xitp4 tt4 tb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xitn4 tt4 tb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike
xibp5 tb5 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xibn5 tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike
xitp5 tt5 tb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one minimum inverter per four units, lines settle alike
xitn5 tt5 tb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one minimum inverter per four units, lines settle alike

* offset trim, xn side
* a unit adds capacitance only while its line is low, so xn carries the units of the bits that are 0 and xp those of the bits that are 1
xcn0 tt0 xn tt0 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit, minimum width, length for a step near 1.8 mV
xcn1 tt1 xn tt1 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two units, binary weight
xcn2 tt2 xn tt2 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ four units, binary weight
xcn3 tt3 xn tt3 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight units, binary weight
xcn4 tt4 xn tt4 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 16 units, binary weight
xcn5 tt5 xn tt5 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 32 units, binary weight
xcnh vss xn vss vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ fixed unit, 32 units on both sides at code 32

* offset trim, xp side
xcp0 tb0 xp tb0 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ one unit, as xcn0
xcp1 tb1 xp tb1 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ two units, binary weight
xcp2 tb2 xp tb2 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ four units, binary weight
xcp3 tb3 xp tb3 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ eight units, binary weight
xcp4 tb4 xp tb4 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 16 units, binary weight
xcp5 tb5 xp tb5 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ 32 units, binary weight
xcph vdd xp vdd vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ always-off unit, matches xcnh

* latch output inverters
* the inverters load rn and rp alike whatever the stored bit, to avoid an offset that follows the last decision
xirnp sn rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, drives one 0.6 um gate
xirnn sn rn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, drives one 0.6 um gate
xirpp sp rp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, drives one 0.6 um gate
xirpn sp rp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u $ small, drives one 0.6 um gate

* output latch
xqu q rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one gate delay into a flop load
xqd q sp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one gate delay into a flop load, switches with xqu
xbu qb rp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ one gate delay into a flop load
xbd qb sn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ one gate delay into a flop load, switches with xbu
* keeper
xkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, holds q but loses to the drivers at once
xkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, holds q but loses to the drivers at once
xkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, holds qb but loses to the drivers at once
xkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ long and narrow, holds qb but loses to the drivers at once

* wire loads, estimated
cwxp xp vss 1f $ estimate, internal node
cwxn xn vss 1f $ estimate, internal node
cwrn rn vss 1.5f $ estimate, rn reaches the latch, its inverter and xqu
cwrp rp vss 1.5f $ estimate, rp reaches the latch, its inverter and xbu
cwq q vss 2f $ estimate, keeper gates and the route to the pin
cwqb qb vss 2f $ estimate, keeper gates and the route to the pin
.ends slicer
