* cells of a static run
.subckt libas_bitcell_x BL BLB WL VDD VSS Q QB
.ends libas_bitcell_x
