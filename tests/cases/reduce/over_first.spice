* cellx, extracted by Magic
.subckt cellx A B G VSS
X0 A__n2 G VSS__t0 VSS__t0 sg13_lv_nmos w=0.4u l=0.13u
X1 B__t0 G VSS__t1 VSS__t1 sg13_lv_nmos w=0.4u l=0.13u
R1 A__n1 A__n2 5.01
R0 A A__n1 4.99
R2 B B__t0 0.5
R3 VSS__t0 VSS 2.5
R4 VSS__t1 VSS__t0 3
C0 A__n1 VSS 1.5f
C1 A__n2 B__t0 2e-16
C2 B__t0 VSS__t1 0.3f
.ends cellx
