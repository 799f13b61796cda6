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
