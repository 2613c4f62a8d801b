.subckt bias ictle iref vdd vss

* constant-gm core for the idac
xm1 nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ unit at 50 uA, long for matching and output resistance
xm2 pb nb rs vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ four units, k = 4 makes gm of xm1 equal to 1 / rb
xrb rs vss vss rppd w=1u l=9.5u $ about 2.5 kohm, sets 50 uA in the core
xm3 nb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ mirror unit, long to hold both branches equal over supply
xm4 pb pb vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ mirror unit, long to hold both branches equal over supply

* start-up of the core
xms1 st nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls st low once the core runs, far stronger than xms2
xms2 st vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, long to save current
xms3 pb st nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects from pb into nb while the core is off, held off by st near 0

* idac output
xmor iref nb vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one unit of xm1, sinks 50 uA from the idac diode

* threshold-referenced loop
* the ctle loads are rppd too, so a current of vgs / r holds their drop, and with it the ctle output common mode, nearly constant over corners
xmv1 dv av vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vgs near 0.43 V at 25 uA, narrow for strong inversion where the ctle common mode is flattest
xmv2 pv dv av vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ follower, wide for a small vgs of its own
xrv av vss vss rppd w=0.5u l=34u $ about 17.4 kohm, 25 uA in the loop
xmv3 pv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit at 25 uA
xmv4 dv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit, biases xmv1 at 25 uA

* start-up of the loop
xmvs1 sv av vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls sv low once the loop runs, far stronger than xmvs2
xmvs2 sv vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, long to save current
xmvs3 pv sv av vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects from pv into av while the loop is off, held off by sv near 0

* ctle output
xmoc ictle pv vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.1u pd=17.5u $ four units of xmv3, sources 100 uA into the ctle diode

* wire loads, estimated
cw_nb nb vss 5f $ estimate, gate node
cw_pb pb vss 5f $ estimate, gate node
cw_pv pv vss 5f $ estimate, gate node
cw_dv dv vss 5f $ estimate, gate node
.ends bias
