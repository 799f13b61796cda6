* cellx, extracted by Magic
.subckt cellx A G VSS
X0 A G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
L0 A VSS 1n
.ends cellx
