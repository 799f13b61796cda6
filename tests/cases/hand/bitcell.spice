* written for tests/test_hand.py: a bit cell's word line, round numbers by hand
.subckt libas_bitcell BL BLB WL VDD VSS Q QB
X0 BLB WL__a1 QB VSS sg13_lv_nmos ad=0.1p pd=1.34u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X1 Q WL BL VSS sg13_lv_nmos ad=75f pd=0.81u as=0.1p ps=1.34u w=0.2u l=0.13u pre_layout=0
X2 Q QB VSS VSS sg13_lv_nmos ad=88f pd=0.84u as=75f ps=0.81u w=0.4u l=0.13u pre_layout=0
Rw0 WL WL__a1 16
Cw0 WL VSS 1f
Cw1 WL__a1 BL 0.25f
Cw2 WL WL__a1 3f
.ends libas_bitcell
