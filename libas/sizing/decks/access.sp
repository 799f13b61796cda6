* access: row 0's word line after the rail, recharged to VDDP by P1, shares its charge with it; corner {{ corner.name }}
{{ corner.header() }}
{% for cell in netlists.values() %}.include {{ cell }}
{% endfor %}
.options itl1=500

* One access of the 10 ns cycle, REN rising at 1 ns after the rail has sat at VDDP from the op
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vren ren 0 pwl(0 0 0.95n 0 1.05n {vdd} 5.45n {vdd} 5.55n 0)
vsleep sleep 0 0
vsel0 rsel0 0 pwl(0 0 1.45n 0 1.55n {vdd} 4.95n {vdd} 5.05n 0)
vsel rsel 0 0
xgen vddp 0 ren vwl libas_lwl_gen
xdrv0 rsel0 sleep wl0 vddp vwl 0 libas_wl_drv
{% for r in range(1, 16) %}xdrv{{ r }} rsel sleep wl{{ r }} vddp vwl 0 libas_wl_drv
{% endfor %}
* The cells' word-line pin meets the driver's at column 0; column 15 is the far end
{% for i in range(16) %}xcell{{ i }} vdd vdd wl0 vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
{% for i in range(16) %}.ic v(q{{ i }})={{ "{vdd}" if i % 2 else "0" }} v(qb{{ i }})={{ "0" if i % 2 else "{vdd}" }}
{% endfor %}
.control
tran 5p 6n
meas tran wl_peak max v(wl0) from=1.5n to=5n
meas tran vwl_before find v(vwl) at=1.4n
let wl_peak_mv = wl_peak * 1000
let vwl_before_mv = vwl_before * 1000
print wl_peak_mv vwl_before_mv
.endc
.end
