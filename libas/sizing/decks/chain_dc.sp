* chain_dc: VWL of the extracted generator with REN = 1, 16 row drivers and row 0's 16 cells, RSEL[0] = 1; corner {{ corner.name }}
{{ corner.header() }}
{% for cell in netlists.values() %}.include {{ cell }}
{% endfor %}
.options itl1=500

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vren ren 0 {vdd}
vsleep sleep 0 0
vsel0 rsel0 0 {vdd}
vsel rsel 0 0
xgen vddp 0 ren vwl libas_lwl_gen
xdrv0 rsel0 sleep wl0 vddp vwl 0 libas_wl_drv
{% for r in range(1, 16) %}xdrv{{ r }} rsel sleep wl{{ r }} vddp vwl 0 libas_wl_drv
{% endfor %}
{% for i in range(16) %}xcell{{ i }} vdd vdd wl0 vdd 0 q{{ i }} qb{{ i }} libas_bitcell
{% endfor %}
{% for i in range(16) %}.nodeset v(q{{ i }})={{ "{vdd}" if i % 2 else "0" }} v(qb{{ i }})={{ "0" if i % 2 else "{vdd}" }}
{% endfor %}
.control
op
let vwl_dc_mv = v(vwl) * 1000
let wl_dc_mv = v(wl0) * 1000
print vwl_dc_mv wl_dc_mv
.endc
.end
