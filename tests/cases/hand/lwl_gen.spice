* written for tests/test_hand.py: a generator with the reservoir card, round numbers by hand
.subckt libas_lwl_gen VDDP VSS REN VWL
X0 VDDP REN VWL__a1 VDDP sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 VSS VSS VWL VSS sg13_lv_nmos ad=0.1p pd=1.34u as=0.1p ps=1.34u w=0.15u l=2u pre_layout=0
X2 a0 REN VDDP VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X3 a1 a0 a0 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 VWL REN a1 VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Xcres VWL__a1 VSS cap_cmim w=3u l=3u
Rw0 VWL VWL__a1 5
Cw0 VWL VSS 1f
Cw1 VWL__a1 VDDP 0.5f
Cw2 VWL VWL__a1 4f
Cw3 REN VSS 2f
.ends libas_lwl_gen
