* slicer: strongarm latch, output latch, 6-bit capacitive offset trim
.subckt slicer inp inn clk q qb t0 t1 t2 t3 t4 t5 vdd vss

* tail and input pair
* tail three times the pair width so the pair starts with a large overdrive, fast and with a wide trim range
xtail tail clk vss vss sg13_lv_nmos w=10u l=0.13u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* pair area for about 8 mV offset sigma, well inside the trim range, at about 5 fF input capacitance
xinp xp inp tail vss sg13_lv_nmos w=3u l=0.15u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u
xinn xn inn tail vss sg13_lv_nmos w=3u l=0.15u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u

* cross-coupled latch
* nmos two thirds of the pair for regeneration without loading xp and xn
xlnp rn rp xp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlnn rp rn xn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos only restore the high side
xlpp rn rp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn rp rn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge
* rn and rp reset within the 1 ns low phase at slow
xprn rn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprp rp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* xp and xn must reach vdd before the edge, because a low start shortens the integration and shifts the offset
xpxp xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpxn xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* trim line drivers
* each line is driven inside the cell, so the trim step does not depend on the outside driver.
* minimum inverters, one for every four units on the line, so all lines settle alike
xibp0 tb0 t0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn0 tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp0 tt0 tb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn0 tt0 tb0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xibp1 tb1 t1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn1 tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp1 tt1 tb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn1 tt1 tb1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xibp2 tb2 t2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn2 tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp2 tt2 tb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn2 tt2 tb2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xibp3 tb3 t3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn3 tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp3 tt3 tb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn3 tt3 tb3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xibp4 tb4 t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn4 tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp4 tt4 tb4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn4 tt4 tb4 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xibp5 tb5 t5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xibn5 tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xitp5 tt5 tb5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xitn5 tt5 tb5 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* offset trim, xn side
* a unit is an nmos gate on xn whose channel is tied to its trim line, so it adds capacitance only while
* the line is low. xn carries units for the bits that are 0, xp those that are 1, so a higher code
* raises the threshold. minimum width, length set for a step near 1.8 mV.
xcn0 tt0 xn tt0 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn1 tt1 xn tt1 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn2 tt2 xn tt2 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn3 tt3 xn tt3 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn4 tt4 xn tt4 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcn5 tt5 xn tt5 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* fixed unit, equal capacitance on both sides at code 32
xcnh vss xn vss vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* offset trim, xp side
* same units as the xn side
xcp0 tb0 xp tb0 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp1 tb1 xp tb1 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=2 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp2 tb2 xp tb2 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=4 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp3 tb3 xp tb3 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=8 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp4 tb4 xp tb4 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=16 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcp5 tb5 xp tb5 vss sg13_lv_nmos w=0.15u l=0.155u ng=1 m=32 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* off unit matching xcnh
xcph vdd xp vdd vss sg13_lv_nmos w=0.15u l=0.155u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch output inverters
* they load rn and rp alike whatever the stored bit, to avoid an offset that follows the last decision
xirnp sn rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xirnn sn rn vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
xirpp sp rp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xirpn sp rp vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* output latch
* q and qb are pulled up and down at once from rn, rp and their inverses, one gate delay into a flop load
xqu q rn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xqd q sp vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbu qb rp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xbd qb sn vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* long and narrow keeper, holds the bit while both drivers are off and loses to them at once
xkqp q qb vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkqn q qb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbp qb q vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xkbn qb q vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* wire loads, estimated
cwxp xp vss 1f
cwxn xn vss 1f
cwrn rn vss 1.5f
cwrp rp vss 1.5f
cwq q vss 2f
cwqb qb vss 2f
.ends slicer
