* write_path: V_flip of the extracted libas_bitcell at a word-line level of {{ "%.1f" | format(level * 1000) }} mV, {{ corner }}
{{ header }}
.include {{ netlist }}

vdd vdd 0 {vdd}
vwl wl 0 {{ level }}
vbl bl 0 {vdd}
xcell bl vdd wl vdd 0 q qb libas_bitcell

* Start above VDD with QB held at VSS, so the cell enters the sweep holding Q = 1
swset qb 0 bl 0 setswitch
.model setswitch sw vt={vdd+0.05} vh=0 ron=1k roff=1e15

.control
dc vbl {{ start }} -0.6 -0.005
wrdata flip.txt v(q) v(qb)
.endc
.end
