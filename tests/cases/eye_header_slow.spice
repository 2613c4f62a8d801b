* slow
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs
.temp 105
.param vdd=1.14
