* cbl: capacitance of BL over 16 extracted bit cells, from the charge a slow ramp draws; corner {{ corner.name }}
* Jinja2 template, rendered by tests/test_periphery_char.py. The second calculation of the CBL reader's
* wiring plus junctions (DR-7): the ramp from -50 mV to +50 mV keeps the junctions near zero bias.
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.options itl1=500

* Stimulus: BL ramps 100 mV in 10 ns; word lines off; BLB at VDD.
vdd vdd 0 {vdd}
vbl bl 0 pwl(0 -0.05 1n -0.05 11n 0.05 12n 0.05)
{% for i in range(16) %}xcell{{ i }} bl vdd 0 vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
{% for i in range(16) %}.nodeset v(q{{ i }})={vdd} v(qb{{ i }})=0
{% endfor %}
.control
tran 10p 12n
* Charge drawn from the source during the ramp; the source's current flows out of its + node.
meas tran q_ramp integ i(vbl) from=2n to=10n
let cbl_ff = -q_ramp / (0.08) * 1e15
print cbl_ff
.endc
.end
