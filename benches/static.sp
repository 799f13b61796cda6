* static: read, hold and unassisted SNM of libas_bitcell, with the read level and read current from libas_lwl_gen
* First form: until the block's WLMON pin exists, the generator's VWL drives the 16 word lines directly, held
* high from the operating point (RSEL held), so the level is the settled one that a read after idle sees.
* The butterfly cells take their word line from a source set to that level; Q or QB is forced by vs.
* Default tolerances: at reltol 1e-5 the operating point of VWL, set by the bleeder's off current, fails
* every Newton homotopy at sf_cold and falls back to a pseudo-transient op that ignores .ic.
.options itl1=500
.param vdd=1.2

* Supplies and controls. Every source follows the corner's vdd.
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vren ren 0 {vdd}

* The generator and its load: 16 cells with alternating data on the lowered word line.
xgen vddp 0 ren vwl libas_lwl_gen
* Row cell 0 holds Q = 0 and reads: its BL current, through vbl0, is the read current at the read level.
vbl0 vdd bl0 0
xrow0 bl0 vdd vwl vdd 0 q0 qb0 libas_bitcell
xrow1 vdd vdd vwl vdd 0 q1 qb1 libas_bitcell
xrow2 vdd vdd vwl vdd 0 q2 qb2 libas_bitcell
xrow3 vdd vdd vwl vdd 0 q3 qb3 libas_bitcell
xrow4 vdd vdd vwl vdd 0 q4 qb4 libas_bitcell
xrow5 vdd vdd vwl vdd 0 q5 qb5 libas_bitcell
xrow6 vdd vdd vwl vdd 0 q6 qb6 libas_bitcell
xrow7 vdd vdd vwl vdd 0 q7 qb7 libas_bitcell
xrow8 vdd vdd vwl vdd 0 q8 qb8 libas_bitcell
xrow9 vdd vdd vwl vdd 0 q9 qb9 libas_bitcell
xrow10 vdd vdd vwl vdd 0 q10 qb10 libas_bitcell
xrow11 vdd vdd vwl vdd 0 q11 qb11 libas_bitcell
xrow12 vdd vdd vwl vdd 0 q12 qb12 libas_bitcell
xrow13 vdd vdd vwl vdd 0 q13 qb13 libas_bitcell
xrow14 vdd vdd vwl vdd 0 q14 qb14 libas_bitcell
xrow15 vdd vdd vwl vdd 0 q15 qb15 libas_bitcell
.ic v(q0)=0 v(qb0)={vdd}
.nodeset v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.nodeset v(q4)=0 v(qb4)={vdd} v(q5)={vdd} v(qb5)=0 v(q6)=0 v(qb6)={vdd} v(q7)={vdd} v(qb7)=0
.nodeset v(q8)=0 v(qb8)={vdd} v(q9)={vdd} v(qb9)=0 v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0
.nodeset v(q12)=0 v(qb12)={vdd} v(q13)={vdd} v(qb13)=0 v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0

* Butterfly: xqforced has Q forced to s and gives QB = f(Q); xqbforced has QB forced to s and gives Q = g(QB).
vwlsnm wlsnm 0 0
vs s 0 0
xqforced vdd vdd wlsnm vdd 0 s qbfree libas_bitcell
xqbforced vdd vdd wlsnm vdd 0 qfree s libas_bitcell

.control
* Read window: 3 ns with the word lines held on VWL; the read level is the highest VWL in it.
tran 10p 3n
meas tran wl_read max v(vwl) from=0 to=3n
meas tran iread find i(vbl0) at=3n
let wl_read_mv = wl_read * 1000
let read_current_ua = iread * 1e6
print wl_read_mv read_current_ua
* The butterflies, each a sweep of s from 0 to the supply in 5 mV steps. Values are kept as
* variables because each analysis starts a new plot.
let supply = v(vdd)[0]
let top = floor(supply / 0.005 + 0.5) * 0.005
set wl_level = "$&wl_read"
set supply_level = "$&supply"
set sweep_top = "$&top"
alter vwlsnm dc = $wl_level
dc vs 0 $sweep_top 0.005
wrdata butterfly_read.txt v(qbfree) v(qfree)
alter vwlsnm dc = 0
dc vs 0 $sweep_top 0.005
wrdata butterfly_hold.txt v(qbfree) v(qfree)
alter vwlsnm dc = $supply_level
dc vs 0 $sweep_top 0.005
wrdata butterfly_unassisted.txt v(qbfree) v(qfree)
.endc
.end
