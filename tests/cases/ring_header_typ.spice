* typ
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.option seed=1
.temp 27
.param vdd=1.2
