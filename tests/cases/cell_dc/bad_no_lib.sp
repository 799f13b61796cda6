* run at tt, 1.2 V, 27 C
.temp 27
.include cells.spice
