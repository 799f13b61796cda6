* precharge: libas_precharge restores BL and BLB of 16 extracted bit cells from 0 V to VDDP; corner {{ corner.name }}
* Jinja2 template, rendered by tests/test_periphery_char.py with the corner and the extracted netlists.
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.include {{ netlists.libas_precharge }}
.options itl1=500

* Stimulus: PRE_N falls at 0.1 ns; both bitlines start at 0 V; word lines off.
vddp vddp 0 {vdd}
vdd vdd 0 {vdd}
vpre pre_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0)
xpre bl blb pre_n vddp libas_precharge
{% for i in range(16) %}xcell{{ i }} bl blb 0 vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
.ic v(bl)=0 v(blb)=0
{% for i in range(16) %}.nodeset v(q{{ i }})={{ '{vdd}' if i % 2 else '0' }} v(qb{{ i }})={{ '0' if i % 2 else '{vdd}' }}
{% endfor %}
.control
tran 5p 5n
wrdata precharge.txt v(bl) v(blb) v(pre_n)
let vddp_v = v(vddp)[0]
* A second reading of the time, by ngspice: BL's first crossing of VDDP - 10 mV, from PRE_N's 50 % point.
* Levels are filled in by the template: in .control, {vdd} would be read as node vdd.
meas tran t_pre_half when v(pre_n)={{ '%g' % (corner.vdd / 2) }} fall=1
meas tran t_bl_cross when v(bl)={{ '%g' % (corner.vdd - 0.01) }} rise=1
let t_bl_cross_ns = (t_bl_cross - t_pre_half) * 1e9
print vddp_v t_bl_cross_ns
.endc
.end
