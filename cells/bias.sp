.subckt bias ictle iref vdd vss

* constant-gm core, cascoded
xm1 n1 nb vss vss sg13_lv_nmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four units of 4.5 uA, long for matching
xm1c nb vcn n1 vss sg13_lv_nmos w=8u l=2u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, gate of xm1 taken from its drain so xm1 sits at the drain voltage of the output units
xm2 n2 nb rs vss sg13_lv_nmos w=2u l=2u ng=1 m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sixteen units, k = 4 makes gm of xm1 equal to 1 / rb
xm2c pb vcn n2 vss sg13_lv_nmos w=8u l=2u ng=1 m=4 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, holds the drain of xm2 against supply
xrb rs vss vss rppd w=1u l=18u $ about 4.7 kohm, 18 uA in the core
xm3 p3 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit
xm3c nb vcp p3 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, the core gains 1 % per 1 % of mirror error, so both branches are cascoded
xm4 p4 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit
xm4c pb vcp p4 vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, gate of xm4 taken from its drain
xcn nb vss cap_cmim w=10u l=10u $ about 150 ff, damps the cascoded core
xcp pb vdd cap_cmim w=10u l=10u $ about 150 ff, damps the cascoded core

* start-up of the core
xms1 st nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ pulls st low once the core runs, far stronger than xms2 at -40 C
xms2 st vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, long to save current
xms3 pb st nb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects from pb into nb while the core is off, held off by st near 0

* cascode gates
* vcn takes its current from the idac's vgs over r loop, which starts on its own, because a vcn fed by the
* core held the core off at ss and -40 C
xbn1 bnp pr vdd vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ a quarter of xr3, about 3 uA
xbn1c vcn vcp bnp vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode, keeps vcn off the supply
xbn2 vcn vcn bnq vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ one cascode unit, so vcn is one cascode vgs above bnq
xbn3 bnq vcn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ in triode, sets bnq and so the drains under every nmos cascode at 0.18 to 0.23 V
xbp1 vcp vcp vdd vdd sg13_lv_pmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ narrow diode, vcp about 0.2 V below the gates of xm3 and xm4
xbp2 vcp vdd vss vss sg13_lv_nmos w=0.5u l=30u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 2 uA, long to save current

* vgs over r loop for the idac
* xr1 runs in moderate inversion, where its vgs over rppd falls with temperature as the ring's own
* frequency rises at a fixed current
xr1 dr ar vss vss sg13_lv_nmos w=4.5u l=2u ng=1 m=2 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ vgs near 0.33 V at 13 uA, its width sets the temperature slope
xr2 pr dr ar vss sg13_lv_nmos w=32u l=0.5u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u $ follower, wide for a small vgs, so dr keeps xr4 in saturation at ss, 1.11 V and -40 C
xrr ar vss vss rppd w=0.5u l=50u $ about 26 kohm, 13 uA in the loop
xr3 pr pr vdd vdd sg13_lv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ mirror unit at 13 uA, long because iref copies xr1, whose current comes from xr4
xr4 dr pr vdd vdd sg13_lv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u $ mirror unit, biases xr1
xcr dr vss cap_cmim w=50u l=50u $ about 3.7 pf, dominant pole of the loop; the output gates put about 1 pf on ar
* start-up of the idac loop
xrs1 sr ar vss vss sg13_lv_nmos w=4.5u l=2u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ one unit of xr1, pulls sr low once the loop runs
xrs2 sr vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak pull-up, long to save current
xrs3 pr sr ar vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ injects from pr into ar while the loop is off, held off by sr near 0

* idac output, about 7 % constant-gm and 93 % vgs over r at 27 C
xog ox nb vss vss sg13_lv_nmos w=1.6u l=2u ng=1 as=0.54p ad=0.54p ps=3.88u pd=3.88u $ 0.2 of xm1, about 3.8 uA, the weight of the constant-gm current
xov ox ar vss vss sg13_lv_nmos w=4.5u l=2u ng=1 m=9 as=1.53p ad=1.53p ps=9.68u pd=9.68u $ nine units of xr1, about 50 uA
xoc iref vcn ox vss sg13_lv_nmos w=8u l=2u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode, iref moves one for one with the supply through the idac diode

* threshold-referenced loop for the ctle
* the ctle loads are rppd too, so a current of vgs / r holds their drop, and with it the ctle output common mode, nearly constant over corners
xmv1 dv av vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ vgs near 0.43 V at 25 uA, narrow for strong inversion where the ctle common mode is flattest
xmv2 pv dv av vss sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u $ follower, wide for a small vgs of its own
xrv av vss vss rppd w=0.5u l=34u $ about 17.4 kohm, 25 uA in the loop
xmv3 pv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit at 25 uA
xmv4 dv pv vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror unit, biases xmv1 at 25 uA

* start-up of the ctle loop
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
cw_vcn vcn vss 5f $ estimate, gate node
cw_vcp vcp vss 5f $ estimate, gate node
cw_ar ar vss 10f $ estimate, gate node across the output units
cw_pr pr vss 5f $ estimate, gate node
.ends bias
