* chain_sweep: the chain's NMOS diode-connected, V_GS swept at each source-bulk bias; corner {{ corner.name }}
{{ corner.header() }}
.options itl1=500

vg g 0 0
vsb s 0 0
xn g g s 0 sg13_lv_nmos w={{ w }}u l={{ l }}u

.control
set wr_singlescale
set wr_vecnames
dc vg {{ vgs_low }} {{ vgs_high }} {{ vgs_step }} vsb 0 {{ vsb_high }} {{ vsb_step }}
let vgs = v(g) - v(s)
let id = -i(vg)
wrdata chain_sweep.txt vgs v(s) id
.endc
.end
