* Borlag sparams bench, test deck header with no supply
.lib /pdk/models/cornerMOSlv.lib mos_ss
.temp 125
.end
