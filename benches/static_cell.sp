* static_cell: the static bench's DC analyses, on libas_bitcell alone
* Not a bench of its own. libas.measure.static_post runs it after each run of benches/static.sp,
* as cell_dc.sp in the run's folder: the run's title-less header (the corner's models, seed,
* temperature and vdd), the extracted libas_bitcell from the run's cells.spice, a .param line
* with the word-line levels that the run's transient printed (wl_read, wl_write, in volts), and
* then the lines below. The cells are fed from {vdd}, the supply of the block in that run.
* The defaults below are overridden by the composed .param line; they let the deck be read alone.
.param wl_read=0 wl_write=0

vsup vsup 0 {vdd}

* Butterflies, 5 mV steps of s from 0 to VDD (rounded to 5 mV)
* In each pair, the first cell has Q forced to s and gives QB = f(Q); the second has QB forced
* to s and gives Q = g(QB). read: WL at the block's read level; hold: WL at 0;
* unassisted: WL at VDD.
vs s 0 0
vwlread wlread 0 {wl_read}
xq_read vsup vsup wlread vsup 0 s qb_read libas_bitcell
xqb_read vsup vsup wlread vsup 0 q_read s libas_bitcell
xq_hold vsup vsup 0 vsup 0 s qb_hold libas_bitcell
xqb_hold vsup vsup 0 vsup 0 q_hold s libas_bitcell
xq_unas vsup vsup vsup vsup 0 s qb_unas libas_bitcell
xqb_unas vsup vsup vsup vsup 0 q_unas s libas_bitcell

* Bitline sweep: xwrite holds Q = 1 while its BL is swept down, 5 mV a step, from 0.1 V above
* VDD to -0.6 V, with BLB at VDD and WL at the block's write level.
vwlwrite wlwrite 0 {wl_write}
vblwrite blwrite 0 {vdd}
xwrite blwrite vsup wlwrite vsup 0 qwrite qbwrite libas_bitcell
* swset pulls QB to VSS while BL is above VDD + 50 mV, so the sweep starts from Q = 1 whatever
* state the operating point leaves the cell in.
swset qbwrite 0 blwrite 0 setswitch
.model setswitch sw vt={vdd+0.05} vh=0 ron=1k roff=1e15

.control
op
let supply = v(vsup)
let top = floor(supply / 0.005 + 0.5) * 0.005
let start = top + 0.1
set sweep_top = "$&top"
set sweep_start = "$&start"
dc vs 0 $sweep_top 0.005
wrdata butterfly_read.txt v(qb_read) v(q_read)
wrdata butterfly_hold.txt v(qb_hold) v(q_hold)
wrdata butterfly_unassisted.txt v(qb_unas) v(q_unas)
dc vblwrite $sweep_start -0.6 -0.005
wrdata bitline_sweep.txt v(qwrite) v(qbwrite)
echo "static_cell: done"
.endc
.end
