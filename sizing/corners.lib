* IHP SG13G2 lv corners for the ARDOM benches

.lib tt
.lib cornerMOSlv.lib mos_tt
.param vsupply=1.2
.temp 25
.endl tt

.lib ss
.lib cornerMOSlv.lib mos_ss
.param vsupply=1.08
.temp 125
.endl ss

.lib ff_hot
.lib cornerMOSlv.lib mos_ff
.param vsupply=1.32
.temp 125
.endl ff_hot

.lib ss_cold
.lib cornerMOSlv.lib mos_ss
.param vsupply=1.08
.temp 25
.endl ss_cold
