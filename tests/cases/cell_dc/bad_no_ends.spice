* cells of a static run
.subckt libas_bitcell BL BLB WL VDD VSS Q QB
X1 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.subckt libas_header VDD VSS
.ends libas_header
