# A design file for the tests: the shape of design/sram16x16.toml with fixed sizes.
[design]
kit = "ihp-sg13g2"
rows = 16
cols = 16
mux = 4

[bitcell]
pd_w = 0.4
pd_l = 0.13
pg_w = 0.2
pg_l = 0.13
pu_w = 0.15
pu_l = 0.13

[lwl_gen]
p1_w = 1.0
n1_w = 2.0
n_diodes = 1
diode_w = 2.0
n2_w = 1.0
bleed_w = 0.3
bleed_l = 2.0
cres_w = 3.0
cres_l = 3.0

[precharge]
pre_w = 0.5
eq_w = 0.3
l = 0.13

[colmux4]
mux_n_w = 0.5
mux_p_w = 0.5
inv_p_w = 0.3
inv_n_w = 0.3
l = 0.13

[write_drv]
wd_n_w = 1.0
wd_p_w = 0.5
logic_p_w = 0.3
logic_n_w = 0.3
l = 0.13

[sense_amp]
latch_n_w = 0.6
latch_p_w = 0.3
tail_w = 1.0
iso_w = 0.5
buf_p_w = 0.6
buf_n_w = 0.3
l = 0.13
latch_l = 0.13

[nbl_drv]
# Cboost from the hand equation, Cboost = CBL x |V_NBL| / (VDD - |V_NBL|), for -165 mV into an
# estimated 24 fF of bitline and data line: 3.8 fF; a 1.6 x 1.6 um MIM gives 3.97 fF at cap_typ.
cboost_w = 1.6
cboost_l = 1.6
inv_p_w = 2.0
inv_n_w = 1.0
switch_w = 1.0
l = 0.13

[wl_drv]
sel_p_w = 0.3
sel_n_w = 0.3
drv_p_w = 1.0
drv_n_w = 0.5
clamp_w = 0.3
l = 0.13

[header]
header_w = 2.0
fingers = 4
l = 0.13
