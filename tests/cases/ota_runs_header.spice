* ss_hot
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 85
.param vdd=1.08
.param vddd=1.08
