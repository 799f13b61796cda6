* cellx, reduced by hand
.subckt cellx A G VSS
X0 A G VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends cellx
