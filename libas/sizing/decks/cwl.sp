* cwl: charge that ramping the word line of 16 extracted bit cells to the level draws; corner {{ corner.name }}
{{ corner.header() }}
.include {{ netlists.libas_bitcell }}
.options itl1=500

* Bitlines precharged, cells alternating 0 and 1, word line ramped from 0 V to the level in 10 ns
vdd vdd 0 {vdd}
vwl wl 0 pwl(0 0 1n 0 11n {{ level }} 12n {{ level }})
{% for i in range(16) %}xcell{{ i }} vdd vdd wl vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
{% for i in range(16) %}.nodeset v(q{{ i }})={{ "{vdd}" if i % 2 else "0" }} v(qb{{ i }})={{ "0" if i % 2 else "{vdd}" }}
{% endfor %}
.control
tran 10p 12n
meas tran q_ramp integ i(vwl) from=0.5n to=12n
let cwl_ff = -q_ramp / {{ level }} * 1e15
print cwl_ff
.endc
.end
