gauro channel bench: differential loss, far-end crosstalk and single-bit pulse of the package trace
.include $ROOT/channel/package_trace.sp

* a single one of 500 ps after zeros, 1.6 Vppd open circuit, 100 ps ramps (60 ps 20 to 80%)
vvp svp 0 dc 0.8 ac 1 pulse(0.4 1.2 1n 100p 100p 400p 1u)
vvn svn 0 dc 0.8 ac 1 180 pulse(1.2 0.4 1n 100p 100p 400p 1u)
va1p sa1p 0 dc 0.8 ac 0
va1n sa1n 0 dc 0.8 ac 0
va2p sa2p 0 dc 0.8 ac 0
va2n sa2n 0 dc 0.8 ac 0
rvp svp vp_in 50
rvn svn vn_in 50
ra1p sa1p a1p_in 50
ra1n sa1n a1n_in 50
ra2p sa2p a2p_in 50
ra2n sa2n a2n_in 50
xtrace vp_in vn_in a1p_in a1n_in a2p_in a2n_in vp_out vn_out a1p_out a1n_out a2p_out a2n_out 0 package_trace
rlvp vp_out 0 50
rlvn vn_out 0 50
rla1p a1p_out 0 50
rla1n a1n_out 0 50
rla2p a2p_out 0 50
rla2n a2n_out 0 50

.control
* sources of +-1 V open circuit behind 50 ohm a side make the far-end
* differential voltage equal to the mixed-mode transmission
ac lin 4001 0 40G
let s21 = v(vp_out) - v(vn_out)
wrdata channel_s21.txt s21

alter @vvp[acmag] = 0
alter @vvn[acmag] = 0
alter @va1p[acmag] = 1
alter @va1n[acmag] = 1
alter @va1n[acphase] = 180
ac lin 4001 0 40G
let fext1 = v(vp_out) - v(vn_out)
wrdata channel_fext1.txt fext1

alter @va1p[acmag] = 0
alter @va1n[acmag] = 0
alter @va2p[acmag] = 1
alter @va2n[acmag] = 1
alter @va2n[acphase] = 180
ac lin 4001 0 40G
let fext2 = v(vp_out) - v(vn_out)
wrdata channel_fext2.txt fext2

tran 1p 10n 0 1p
let pulse_in = v(svp) - v(svn)
let pulse_out = v(vp_out) - v(vn_out)
wrdata channel_pulse.txt pulse_in pulse_out
rusage time
.endc
.end
