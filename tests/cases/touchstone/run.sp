* Borlag sparams bench, test deck header
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerMOShv.lib mos_ss
.temp 125
.param vdd=1.08
.include cells.spice
.param vdd=1.08
.end
