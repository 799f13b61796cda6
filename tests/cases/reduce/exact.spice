* cellx, extracted by Magic
.subckt cellx A B G VSS
X0 A__n1 G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
X1 B G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
R0 A A__n1 5
C0 A__n1 VSS 1.5f
.ends cellx
