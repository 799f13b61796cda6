* cellx, extracted by Magic
.subckt cellx A G VSS
R0 A A__n1 1
C0 A__n1 VSS 1f
.ends cellx
