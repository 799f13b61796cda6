* boost_hold: the negative bitline held by libas_write_drv, libas_nbl_drv and libas_colmux4 until the word line would fall; corner {{ corner.name }}
* Jinja2 template, rendered by tests/test_periphery_char.py with the corner and the extracted netlists.
* Word lines stay off, so the bleed of the boost is the periphery's own plus the off cells' leakage.
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.include {{ netlists.libas_colmux4 }}
.include {{ netlists.libas_write_drv }}
.include {{ netlists.libas_nbl_drv }}
.options itl1=500

* Stimulus: a write of 0 into column 0 (WE = 1, DIN = 0 and CSEL0 = 1 from the start), with BOOST_EN
* rising at 1.5 ns. The bitlines start at VDDP (precharged).
vddp vddp 0 {vdd}
vdd vdd 0 {vdd}
vwe we 0 {vdd}
vdin din 0 0
vboost boost_en 0 pwl(0 0 1.5n 0 1.55n {vdd})
vcsel0 csel0 0 {vdd}
vcsel1 csel1 0 0
vcsel2 csel2 0 0
vcsel3 csel3 0 0

* Column periphery of one data bit
xwd din we dl dlb nbl vddp 0 libas_write_drv
xnbl boost_en nbl k vddp 0 libas_nbl_drv
* PRE_N at VDDP: the data-line precharge is off, as in a write.
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 csel0 csel1 csel2 csel3 vddp dl dlb vddp 0 libas_colmux4
{% for c in range(4) %}{% for i in range(16) %}xc{{ c }}r{{ i }} bl{{ c }} blb{{ c }} 0 vdd 0 q{{ c }}_{{ i }} qb{{ c }}_{{ i }} libas_bitcell
{% endfor %}{% endfor %}
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
* Every cell stores Q = 1, the data that puts VDD across each pass gate on the boosted BL0 and leaks most.
{% for c in range(4) %}{% for i in range(16) %}.nodeset v(q{{ c }}_{{ i }})={vdd} v(qb{{ c }}_{{ i }})=0
{% endfor %}{% endfor %}
.control
tran 5p 4.5n
wrdata boost_hold.txt v(bl0) v(nbl) v(boost_en)
* A second reading, by ngspice: BL0's least level and its level 2 ns after BOOST_EN's 50 % point.
* Levels are filled in by the template: in .control, {vdd} would be read as node vdd.
meas tran t_boost_half when v(boost_en)={{ '%g' % (corner.vdd / 2) }} rise=1
let t_wl_fall = t_boost_half + 2e-9
meas tran bl0_least min v(bl0) from=$&t_boost_half to=$&t_wl_fall
meas tran bl0_fall find v(bl0) at=$&t_wl_fall
let bl0_least_v = bl0_least
let bl0_fall_v = bl0_fall
print bl0_least_v bl0_fall_v
.endc
.end
