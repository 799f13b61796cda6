* colmux4: libas_colmux4 passes -250 mV from DL to BL0 (16 extracted bit cells) on its NMOS path; corner {{ corner.name }}
* Jinja2 template, rendered by tests/test_periphery_char.py with the corner and the extracted netlists.
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.include {{ netlists.libas_colmux4 }}
.options itl1=500

* Stimulus: DL held at -250 mV, DLB at VDDP; CSEL0 rises at 0.1 ns; BL0 starts at VDDP (precharged).
vddp vddp 0 {vdd}
vdd vdd 0 {vdd}
vdl dl 0 -0.25
vdlb dlb 0 {vdd}
vcsel0 csel0 0 pwl(0 0 0.1n 0 0.15n {vdd})
vcsel1 csel1 0 0
vcsel2 csel2 0 0
vcsel3 csel3 0 0
* PRE_N at VDDP: the data-line precharge is off, as in a write.
xmux bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 csel0 csel1 csel2 csel3 vddp dl dlb vddp 0 libas_colmux4
{% for c in range(4) %}{% for i in range(16) %}xc{{ c }}r{{ i }} bl{{ c }} blb{{ c }} 0 vdd 0 q{{ c }}_{{ i }} qb{{ c }}_{{ i }} libas_bitcell
{% endfor %}{% endfor %}
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.control
tran 5p 5n
wrdata colmux4.txt v(bl0) v(dl) v(csel0)
* A second reading of the time, by ngspice: BL0's first crossing of -240 mV, from CSEL0's 50 % point.
* Levels are filled in by the template: in .control, {vdd} would be read as node vdd.
meas tran t_csel0_half when v(csel0)={{ '%g' % (corner.vdd / 2) }} rise=1
meas tran t_bl0_cross when v(bl0)=-0.24 fall=1
let t_bl0_cross_ns = (t_bl0_cross - t_csel0_half) * 1e9
print t_bl0_cross_ns
.endc
.end
