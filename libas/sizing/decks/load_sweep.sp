* load_sweep: DC currents on the VWL rail with REN = 1, each swept over the rail's voltage; corner {{ corner.name }}
{{ corner.header() }}
.options itl1=500

vddp vddp 0 {vdd}
vrail rail 0 0
* Each device sits behind its own 0 V source, so that its current is read alone
xbleed rbx 0 0 0 sg13_lv_nmos w={{ bleed_w }}u l={{ bleed_l }}u
xdrvn rnx 0 0 0 sg13_lv_nmos w={{ drv_n_w }}u l={{ drv_l }}u
xclamp rcx 0 0 0 sg13_lv_nmos w={{ clamp_w }}u l={{ drv_l }}u
xdrvp 0 vddp rpx vddp sg13_lv_pmos w={{ drv_p_w }}u l={{ drv_l }}u
xp1 r1x vddp vddp vddp sg13_lv_pmos w={{ p1_w }}u l={{ p1_l }}u
* Pass gates with the word line on the gate: the 0 side (source at 0 V) and the 1 side (both at VDD)
xpgl vddp rlx 0 0 sg13_lv_nmos w={{ pg_w }}u l={{ pg_l }}u
xpgh vddp rhx vddp 0 sg13_lv_nmos w={{ pg_w }}u l={{ pg_l }}u
vmb rail rbx 0
vmn rail rnx 0
vmc rail rcx 0
vmp rail rpx 0
vm1 rail r1x 0
vml rail rlx 0
vmh rail rhx 0

.control
set wr_singlescale
set wr_vecnames
dc vrail {{ low }} {{ high }} {{ step }}
wrdata load_sweep.txt v(rail) i(vmb) i(vmn) i(vmc) i(vmp) i(vm1) i(vml) i(vmh)
.endc
.end
