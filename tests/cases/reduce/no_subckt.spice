* cellx, extracted by Magic
X0 A G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
R0 A A__n1 1
