* cells of a static run
.subckt libas_sram16x16 VDD VSS
X0 VDD VSS VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends libas_sram16x16
.subckt libas_bitcell BL BLB WL VDD VSS Q QB
X0 VDD QB Q VDD sg13_lv_pmos w=0.15u l=0.19u
X1 QB Q VSS VSS sg13_lv_nmos w=0.4u l=0.13u
.ends libas_bitcell
.subckt libas_bitcell BL BLB WL VDD VSS Q QB
* a second definition, which ngspice would not use
.ends libas_bitcell
