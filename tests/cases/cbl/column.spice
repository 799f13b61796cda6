* written for tests/test_cbl.py: two pass gates on BL (pieces BL, BL__a1) and one PMOS on BL, C cards by hand
.subckt column BL BLB WL VDD VSS
X0 BL WL Q1 VSS sg13_lv_nmos ad=0.1p pd=1.2u as=75f ps=0.81u w=0.2u l=0.13u pre_layout=0
X1 Q2 WL BL__a1 VSS sg13_lv_nmos ad=75f pd=0.81u as=0.1p ps=1.2u w=0.2u l=0.13u pre_layout=0
X2 BL__a1 PRE_N VDD VDD sg13_lv_pmos ad=0.2p pd=1.6u as=0.2p ps=1.6u w=0.5u l=0.13u pre_layout=0
Rw0 BL BL__a1 10
Cw0 BL VSS 1f
Cw1 BL__a1 BLB 0.5f
Cw2 WL BL__a1 250e-18
Cw3 BL BL__a1 7f
Cw4 BLB VSS 3f
.ends column
