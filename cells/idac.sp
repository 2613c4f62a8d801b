.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 iout iref vdd vss

* reference and cascode bias
xrshift pb vm vss rppd w=1u l=12u $ about 2.9 kohm, sets the cascode gate so that every 2 uA unit keeps about 0.12 V across it
xrfine vm iref vss rppd w=1u l=4u $ about 1 kohm, drops the fine gate so that xmidrest stays saturated
xref rx pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 25 units of 2 uA take the 50 uA reference
xrefc pb vm rx vdd sg13_lv_pmos w=1u l=1u ng=1 m=25 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode at the segment density, so the reference unit sees the segment drain voltage

* offset
xoffset ox pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=44 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 44 units, 88 uA offset, 22 segments
xoffc iout vm ox vdd sg13_lv_pmos w=1u l=1u ng=1 m=44 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ cascode as xrefc, keeps the offset off the iout voltage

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
xseg1 sx1 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc1 sd1 vm sx1 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon1 iout tb1 sd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff1 vss t1 sd1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg2 sx2 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc2 sd2 vm sx2 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon2 iout tb2 sd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff2 vss t2 sd2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg3 sx3 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc3 sd3 vm sx3 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon3 iout tb3 sd3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff3 vss t3 sd3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg4 sx4 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc4 sd4 vm sx4 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon4 iout tb4 sd4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff4 vss t4 sd4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg5 sx5 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc5 sd5 vm sx5 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon5 iout tb5 sd5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff5 vss t5 sd5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg6 sx6 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc6 sd6 vm sx6 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon6 iout tb6 sd6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff6 vss t6 sd6 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xseg7 sx7 pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, 4 uA, 128 lsb
xsegc7 sd7 vm sx7 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ cascode of eight split devices, the load xbin sees, so segments and xbin share one drain voltage
xsegon7 iout tb7 sd7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA
xsegoff7 vss t7 sd7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ steering switch, small drop at 4 uA

* binary part, split eight ways
xbin mn pb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two units, the same 4 uA as a segment
xmid6 bd6 vm mn vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ four of the eight split devices, 2 uA, 64 lsb, long for low drain sensitivity
xmid5 bd5 vm mn vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ two split devices, 1 uA, 32 lsb
xmid4 bd4 vm mn vdd sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one split device, 0.5 uA, 16 lsb
xmidrest fn vm mn vdd sg13_lv_pmos w=0.505u l=2u ng=1 as=0.172p ad=0.172p ps=1.69u pd=1.69u $ eighth split device feeding fn, 1% wide to make up for its lower drain-source voltage

* fine split, sixteen ways
xfine3 bd3 iref fn vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=8 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ eight of 16 fine devices, wide for weak inversion and a small gate-source voltage, 8 lsb
xfine2 bd2 iref fn vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=4 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ four fine devices, 4 lsb
xfine1 bd1 iref fn vdd sg13_lv_pmos w=4u l=0.5u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two fine devices, 2 lsb
xfine0 bd0 iref fn vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ one fine device, 31 nA, 1 lsb
xfinerest vss iref fn vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ sixteenth fine device, dumped so that the split stays sixteen ways

* binary switches
xcinv0n cb0 c0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv0p cb0 c0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton0 iout cb0 bd0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff0 vss c0 bd0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv1n cb1 c1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv1p cb1 c1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton1 iout cb1 bd1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff1 vss c1 bd1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv2n cb2 c2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv2p cb2 c2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton2 iout cb2 bd2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff2 vss c2 bd2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv3n cb3 c3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv3p cb3 c3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton3 iout cb3 bd3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff3 vss c3 bd3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv4n cb4 c4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv4p cb4 c4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton4 iout cb4 bd4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff4 vss c4 bd4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv5n cb5 c5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv5p cb5 c5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton5 iout cb5 bd5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff5 vss c5 bd5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xcinv6n cb6 c6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xcinv6p cb6 c6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xbiton6 iout cb6 bd6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA
xbitoff6 vss c6 bd6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ steering switch, under 2 uA

* wire loads, estimated
cw_iref iref vss 5f
cw_pb pb vss 5f
cw_mn mn vss 2f
cw_fn fn vss 2f
cw_iout iout vss 3f
.ends idac
