.subckt rx_term padp padn inp inn vtt vdd vss

* pad plates
* the kit's bondpad model is empty, so a mim of about 200 fF stands for each plate
xcpadp padp vss cap_cmim w=11.5u l=11.5u $ 132 um2 at 1.5 fF/um2
xcpadn padn vss cap_cmim w=11.5u l=11.5u $ 132 um2 at 1.5 fF/um2

* primary esd
xesdp_up vdd padp vss diodevdd_2kv $ smallest kit diode, about 30 fF, the 4 kV one doubles that
xesdp_dn vdd padp vss diodevss_2kv $ smallest kit diode, about 30 fF, the 4 kV one doubles that
xesdn_up vdd padn vss diodevdd_2kv $ smallest kit diode, about 30 fF, the 4 kV one doubles that
xesdn_dn vdd padn vss diodevss_2kv $ smallest kit diode, about 30 fF, the 4 kV one doubles that

* termination
xrtp padp vtt vss rppd w=10u l=1.65u $ 50 ohm, 10 um wide for the line current and low contact resistance
xrtn padn vtt vss rppd w=10u l=1.65u $ 50 ohm, 10 um wide for the line current and low contact resistance

* pad to ctle routing
xrsp padp inp vss rppd w=4u l=0.5u $ about 50 ohm of cdm isolation, carries gate current only
xrsn padn inn vss rppd w=4u l=0.5u $ about 50 ohm of cdm isolation, carries gate current only
cw_inp inp vss 10f $ estimate, pad to ctle route
cw_inn inn vss 10f $ estimate, pad to ctle route

* vtt divider and decoupling
xrvtop vdd vtt vss rppd w=1u l=9.2u $ 2.4 kohm, with xrvbot 0.8 V and 0.2 mW at 1.2 V
xrvbot vtt vss vss rppd w=1u l=18.4u $ 4.8 kohm, vtt at two thirds of vdd
xcvtt1 vtt vss cap_cmim w=36u l=36u $ about 2 pF, keeps vtt within a few mV under common-mode crosstalk
xcvtt2 vtt vss cap_cmim w=36u l=36u $ about 2 pF, keeps vtt within a few mV under common-mode crosstalk
cw_vtt vtt vss 20f $ estimate, vtt wiring inside the block
.ends rx_term
