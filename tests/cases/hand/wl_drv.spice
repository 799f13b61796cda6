* written for tests/test_hand.py: a row driver, round numbers by hand
.subckt libas_wl_drv RSEL SLEEP WL VDDP VWL VSS
X0 WL sel_n VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X1 WL SLEEP VSS VSS sg13_lv_nmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
X2 WL__a1 sel_n VWL VDDP sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 sel_n RSEL VDDP VDDP sg13_lv_pmos ad=0.1p pd=1.28u as=0.1p ps=1.28u w=0.3u l=0.13u pre_layout=0
Rw0 WL WL__a1 8
Cw0 WL VSS 0.5f
Cw1 WL__a1 VWL 0.25f
Cw2 VWL VDDP 0.5f
Cw3 VWL sel_n 0.125f
.ends libas_wl_drv
