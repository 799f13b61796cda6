* ren_timing: one access of row 15 with REN {{ "%.3f" | format(setup_ns) }} ns before RSEL rises and {{ "%.3f" | format(hold_ns) }} ns after it falls
{{ corner.header() }}
{% for path in netlists.values() %}
.include {{ path }}
{% endfor %}

* supplies and header
vdd vdd 0 {vdd}
vsleep sleep 0 0
xheader vdd vddp sleep libas_header

* generator and row drivers
xgen vddp 0 ren vwl libas_lwl_gen
{% for row in range(16) %}
xdrv{{ row }} rsel{{ row }} sleep wl{{ row }} vddp vwl 0 libas_wl_drv
{% endfor %}

* row 15, alternating data, BL = BLB = VDD
{% for column in range(16) %}
xcell{{ column }} vdd vdd wl15 vdd 0 q{{ column }} qb{{ column }} libas_bitcell
{% endfor %}
.ic{% for column in range(16) %} v(q{{ column }})={{ "{vdd}" if column % 2 else "0" }} v(qb{{ column }})={{ "0" if column % 2 else "{vdd}" }}{% endfor %}


* controls
vren ren 0 {{ pulse(ren_rise, ren_fall) }}
vrsel15 rsel15 0 {{ pulse(rsel_rise, rsel_fall) }}
{% for row in range(15) %}
vrsel{{ row }} rsel{{ row }} 0 0
{% endfor %}

.control
tran {{ step }} {{ stop }}
meas tran wl_peak_v max v(wl15) from={{ rsel_rise }} to={{ stop }}
meas tran ren_rise when v(ren)={{ half }} rise=1
meas tran ren_fall when v(ren)={{ half }} fall=1
meas tran rsel_rise when v(rsel15)={{ half }} rise=1
meas tran rsel_fall when v(rsel15)={{ half }} fall=1
let setup_ns = (rsel_rise - ren_rise) * 1e9
let hold_ns = (ren_fall - rsel_fall) * 1e9
print wl_peak_v setup_ns hold_ns
wrdata access.txt v(wl15) v(ren) v(rsel15)
.endc
.end
