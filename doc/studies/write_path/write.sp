* write_path: one boosted write of the corner word (row 15, CSEL3) on the extracted libas_sram16x16, {{ case }}
{{ header }}
.include {{ netlist }}
.options klu

vdd vdd 0 {vdd}

* Controls
* The operating point is the precharged state. PRE_N, REN and WE rise at 1 ns, RSEL[15] and CSEL[3]
* are up from 1.5 to 5.5 ns, BOOST_EN from 3.5 ns, and PRE_N, REN and WE fall at 6 ns. Edges take
* 100 ps, as in the static bench's write.
vpre pre_n 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
vren ren 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
vwe we 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.95n {vdd} 6.05n 0)
vrsel rsel15 0 pwl(0 0 1.45n 0 1.55n {{ rsel_level }} 5.45n {{ rsel_level }} 5.55n 0)
vcsel csel3 0 pwl(0 0 1.45n 0 1.55n {vdd} 5.45n {vdd} 5.55n 0)
vboost boost_en 0 pwl(0 0 {{ boost_rise - 0.05 }}n 0 {{ boost_rise + 0.05 }}n {vdd} 5.95n {vdd} 6.05n 0)

* Every cell holds Q = 1, so DIN = 0 writes the inverse into columns 3, 7, 11 and 15 of row 15
vdin din 0 0

xdut {{ pins }} libas_sram16x16

{{ state }}

.save {{ saved }}

.control
tran {{ step }} {{ stop }}

* Word line's fall
* Without a word line the bitlines are read at RSEL's 50 % point.
meas tran wl_up find v(wlmon) at=5.45n
{% if raised %}
let wl_half = wl_up / 2
meas tran t_fall when v(wlmon)=$&wl_half fall=1 from=5.45n
{% else %}
let t_fall = 5.5e-9
{% endif %}
meas tran wl_write min v(wlmon) from=2.5n to=5.45n

* Levels before the boost, at the trough and as the word line falls
{% for name, node in probes %}
meas tran {{ name }}_pre find v({{ node }}) at={{ boost_rise - 0.1 }}n
meas tran {{ name }}_min min v({{ node }}) from={{ boost_rise }}n to=6n
meas tran {{ name }}_fall find v({{ node }}) at=$&t_fall
{% endfor %}

* Stored nodes at the end
meas tran q_end find v(xdut.q_15_15) at={{ stop }}
meas tran qb_end find v(xdut.qb_15_15) at={{ stop }}
let t_fall_ns = t_fall * 1e9
let wl_write_mv = wl_write * 1000
print t_fall_ns wl_write_mv q_end qb_end
{% for name, node in probes %}
print {{ name }}_pre {{ name }}_min {{ name }}_fall
{% endfor %}
wrdata waves.txt {% for name, node in probes %}v({{ node }}) {% endfor %}

.endc
.end
