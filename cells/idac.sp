.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd vss

* reference and offset
xref iref iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 units of 2 uA take the 50 uA reference
xoffset iout iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=44 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 44 units, 88 uA offset, 22 segments

* mid chain, 16 lsb units
xmsrc mn iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one segment, 4 uA
xmndiode mn mn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ nmos diode of the mid chain
xmnmirror mp mn vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copies 4 uA out of the mid pmos diode
xmpdiode mp mp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight mid units of 0.5 uA

* fine chain, 1 lsb units
xfsrc fn mp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one mid unit, 0.5 uA
xfndiode fn fn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ nmos diode of the fine chain
xfnmirror fp fn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ copies 0.5 uA out of the fine pmos diode
xfpdiode fp fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=16 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 16 fine units of 31 nA, small gates for a quick start

* thermometer decoder
xt1n9 tb1 c9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt1n8 tb1 c8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt1n7 tb1 c7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt1p9 t1a c9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series
xt1p8 t1b c8 t1a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series
xt1p7 tb1 c7 t1b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ three in series
xt2n9 tb2 c9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt2n8 tb2 c8 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt2p9 t2a c9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt2p8 tb2 c8 t2a vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt3n9 tb3 c9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt3n8 tb3 c8 t3a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt3n7 t3a c7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt3p9 t3b c9 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt3p8 tb3 c8 t3b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt3p7 tb3 c7 t3b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt4n tb4 c9 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xt4p tb4 c9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt5n9 tb5 c9 t5a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt5n8 t5a c8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt5n7 t5a c7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt5p9 tb5 c9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt5p8 t5b c8 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt5p7 tb5 c7 t5b vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ two in series
xt6n9 tb6 c9 t6a vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt6n8 t6a c8 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ two in series
xt6p9 tb6 c9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt6p8 tb6 c8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt7n9 tb7 c9 t7a vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three in series
xt7n8 t7a c8 t7b vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three in series
xt7n7 t7b c7 vss vss sg13_lv_nmos w=0.9u l=0.13u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ three in series
xt7p9 tb7 c9 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt7p8 tb7 c8 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xt7p7 tb7 c7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv1n t1 tb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv1p t1 tb1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv2n t2 tb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv2p t2 tb2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv3n t3 tb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv3p t3 tb3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv4n t4 tb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv4p t4 tb4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv5n t5 tb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv5p t5 tb5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv6n t6 tb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv6p t6 tb6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xtinv7n t7 tb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xtinv7p t7 tb7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic

* segments
xseg1 sd1 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon1 iout tb1 sd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff1 vss t1 sd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg2 sd2 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon2 iout tb2 sd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff2 vss t2 sd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg3 sd3 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon3 iout tb3 sd3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff3 vss t3 sd3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg4 sd4 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon4 iout tb4 sd4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff4 vss t4 sd4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg5 sd5 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon5 iout tb5 sd5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff5 vss t5 sd5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg6 sd6 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon6 iout tb6 sd6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff6 vss t6 sd6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg7 sd7 iref vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegon7 iout tb7 sd7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff7 vss t7 sd7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA

* binary bits
xcinv0n cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv0p cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit0 bd0 fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ one fine unit, 1 lsb
xbiton0 iout cb0 bd0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff0 vss c0 bd0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv1n cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv1p cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit1 bd1 fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=2 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 2 fine units, 2 lsb
xbiton1 iout cb1 bd1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff1 vss c1 bd1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv2n cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv2p cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit2 bd2 fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=4 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 4 fine units, 4 lsb
xbiton2 iout cb2 bd2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff2 vss c2 bd2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv3n cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv3p cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit3 bd3 fp vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1 m=8 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 8 fine units, 8 lsb
xbiton3 iout cb3 bd3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff3 vss c3 bd3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv4n cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv4p cb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit4 bd4 mp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one mid unit, 16 lsb
xbiton4 iout cb4 bd4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff4 vss c4 bd4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv5n cb5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv5p cb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit5 bd5 mp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2 mid units, 32 lsb
xbiton5 iout cb5 bd5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff5 vss c5 bd5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv6n cb6 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv6p cb6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbit6 bd6 mp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4 mid units, 64 lsb
xbiton6 iout cb6 bd6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff6 vss c6 bd6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA

* wire loads, estimated
cw_iref iref vss 5f
cw_mp mp vss 2f
cw_fp fp vss 2f
cw_iout iout vss 3f
.ends idac
