* nbl_drv: libas_nbl_drv boosts the bitline of 16 extracted bit cells below ground; corner {{ corner.name }}
* Jinja2 template, rendered by tests/test_periphery_char.py with the corner and the extracted netlists.
* NBL joins BL directly (no write driver or mux between): the load is the bitline that the hand
* equation's CBL counts.
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.include {{ netlists.libas_nbl_drv }}
.options itl1=500

* Stimulus: BOOST_EN rises at 1 ns; word lines off.
vddp vddp 0 {vdd}
vdd vdd 0 {vdd}
vboost boost_en 0 pwl(0 0 1n 0 1.05n {vdd})
xnbl boost_en bl k vddp 0 libas_nbl_drv
{% for i in range(16) %}xcell{{ i }} bl vdd 0 vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
{% for i in range(16) %}.nodeset v(q{{ i }})={vdd} v(qb{{ i }})=0
{% endfor %}
.control
tran 5p 4n
wrdata nbl_drv.txt v(bl) v(k)
.endc
.end
