* run at tt, 1.2 V, 27 C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1
.temp 27
.param vdd=1.2
.include cells.spice
.options klu noopiter trtol=1
vdd vdd 0 {vdd}
.end
