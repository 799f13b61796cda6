* cellx, extracted by Magic
.subckt cellx A B G VSS
X0 A G wl3 VSS sg13_lv_nmos w=0.4u l=0.13u
X1 B G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
R0 wl3 A 1
R1 B__n0 B__n0 1
C0 wl3 VSS 1f
C1 B__n0 VSS 1f
.ends cellx
