* static: read, hold and unassisted SNM of libas_bitcell, with the read level and read current from libas_lwl_gen
* First form: until the block's WLMON pin exists, the bench builds one row for each data pattern, each with its
* own header, generator and 16 row drivers, and row 15's word line on 16 cells holding the pattern.
* Default tolerances: at reltol 1e-5 this deck's operating point fails every Newton homotopy at sf_cold and
* falls back to a pseudo-transient op that ignores .ic.
.options itl1=500
.param vdd=1.2

* Precharge, then one access
* REN = 0 until 5 ns, so every rail starts at VDDP. RSEL of row 15 is up from 5.5 to 9.5 ns, REN from 5 to 10 ns.
vdd vdd 0 {vdd}
vren ren 0 pwl(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0)
vrsel rsel 0 pwl(0 0 5.45n 0 5.55n {vdd} 9.45n {vdd} 9.55n 0)

* Rows, one per data pattern
* The cells abut, so a row's word line is one net (wl_*_15) with its wiring inside the extracted cells.
* Cell 15 reads through vbl_* and vblb_*.

* All 0
xhead_zero vdd vddp_zero 0 libas_header
xgen_zero vddp_zero 0 ren vwl_zero libas_lwl_gen
xdrv_zero_0 0 0 wl_zero_0 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_1 0 0 wl_zero_1 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_2 0 0 wl_zero_2 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_3 0 0 wl_zero_3 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_4 0 0 wl_zero_4 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_5 0 0 wl_zero_5 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_6 0 0 wl_zero_6 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_7 0 0 wl_zero_7 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_8 0 0 wl_zero_8 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_9 0 0 wl_zero_9 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_10 0 0 wl_zero_10 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_11 0 0 wl_zero_11 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_12 0 0 wl_zero_12 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_13 0 0 wl_zero_13 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_14 0 0 wl_zero_14 vddp_zero vwl_zero 0 libas_wl_drv
xdrv_zero_15 rsel 0 wl_zero_15 vddp_zero vwl_zero 0 libas_wl_drv
vbl_zero vdd bl_zero 0
vblb_zero vdd blb_zero 0
xcell_zero_0 vdd vdd wl_zero_15 vdd 0 q_zero_0 qb_zero_0 libas_bitcell
xcell_zero_1 vdd vdd wl_zero_15 vdd 0 q_zero_1 qb_zero_1 libas_bitcell
xcell_zero_2 vdd vdd wl_zero_15 vdd 0 q_zero_2 qb_zero_2 libas_bitcell
xcell_zero_3 vdd vdd wl_zero_15 vdd 0 q_zero_3 qb_zero_3 libas_bitcell
xcell_zero_4 vdd vdd wl_zero_15 vdd 0 q_zero_4 qb_zero_4 libas_bitcell
xcell_zero_5 vdd vdd wl_zero_15 vdd 0 q_zero_5 qb_zero_5 libas_bitcell
xcell_zero_6 vdd vdd wl_zero_15 vdd 0 q_zero_6 qb_zero_6 libas_bitcell
xcell_zero_7 vdd vdd wl_zero_15 vdd 0 q_zero_7 qb_zero_7 libas_bitcell
xcell_zero_8 vdd vdd wl_zero_15 vdd 0 q_zero_8 qb_zero_8 libas_bitcell
xcell_zero_9 vdd vdd wl_zero_15 vdd 0 q_zero_9 qb_zero_9 libas_bitcell
xcell_zero_10 vdd vdd wl_zero_15 vdd 0 q_zero_10 qb_zero_10 libas_bitcell
xcell_zero_11 vdd vdd wl_zero_15 vdd 0 q_zero_11 qb_zero_11 libas_bitcell
xcell_zero_12 vdd vdd wl_zero_15 vdd 0 q_zero_12 qb_zero_12 libas_bitcell
xcell_zero_13 vdd vdd wl_zero_15 vdd 0 q_zero_13 qb_zero_13 libas_bitcell
xcell_zero_14 vdd vdd wl_zero_15 vdd 0 q_zero_14 qb_zero_14 libas_bitcell
xcell_zero_15 bl_zero blb_zero wl_zero_15 vdd 0 q_zero_15 qb_zero_15 libas_bitcell
.ic v(q_zero_0)=0 v(qb_zero_0)={vdd} v(q_zero_1)=0 v(qb_zero_1)={vdd} v(q_zero_2)=0 v(qb_zero_2)={vdd} v(q_zero_3)=0 v(qb_zero_3)={vdd}
.ic v(q_zero_4)=0 v(qb_zero_4)={vdd} v(q_zero_5)=0 v(qb_zero_5)={vdd} v(q_zero_6)=0 v(qb_zero_6)={vdd} v(q_zero_7)=0 v(qb_zero_7)={vdd}
.ic v(q_zero_8)=0 v(qb_zero_8)={vdd} v(q_zero_9)=0 v(qb_zero_9)={vdd} v(q_zero_10)=0 v(qb_zero_10)={vdd} v(q_zero_11)=0 v(qb_zero_11)={vdd}
.ic v(q_zero_12)=0 v(qb_zero_12)={vdd} v(q_zero_13)=0 v(qb_zero_13)={vdd} v(q_zero_14)=0 v(qb_zero_14)={vdd} v(q_zero_15)=0 v(qb_zero_15)={vdd}

* All 1
xhead_one vdd vddp_one 0 libas_header
xgen_one vddp_one 0 ren vwl_one libas_lwl_gen
xdrv_one_0 0 0 wl_one_0 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_1 0 0 wl_one_1 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_2 0 0 wl_one_2 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_3 0 0 wl_one_3 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_4 0 0 wl_one_4 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_5 0 0 wl_one_5 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_6 0 0 wl_one_6 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_7 0 0 wl_one_7 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_8 0 0 wl_one_8 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_9 0 0 wl_one_9 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_10 0 0 wl_one_10 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_11 0 0 wl_one_11 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_12 0 0 wl_one_12 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_13 0 0 wl_one_13 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_14 0 0 wl_one_14 vddp_one vwl_one 0 libas_wl_drv
xdrv_one_15 rsel 0 wl_one_15 vddp_one vwl_one 0 libas_wl_drv
vbl_one vdd bl_one 0
vblb_one vdd blb_one 0
xcell_one_0 vdd vdd wl_one_15 vdd 0 q_one_0 qb_one_0 libas_bitcell
xcell_one_1 vdd vdd wl_one_15 vdd 0 q_one_1 qb_one_1 libas_bitcell
xcell_one_2 vdd vdd wl_one_15 vdd 0 q_one_2 qb_one_2 libas_bitcell
xcell_one_3 vdd vdd wl_one_15 vdd 0 q_one_3 qb_one_3 libas_bitcell
xcell_one_4 vdd vdd wl_one_15 vdd 0 q_one_4 qb_one_4 libas_bitcell
xcell_one_5 vdd vdd wl_one_15 vdd 0 q_one_5 qb_one_5 libas_bitcell
xcell_one_6 vdd vdd wl_one_15 vdd 0 q_one_6 qb_one_6 libas_bitcell
xcell_one_7 vdd vdd wl_one_15 vdd 0 q_one_7 qb_one_7 libas_bitcell
xcell_one_8 vdd vdd wl_one_15 vdd 0 q_one_8 qb_one_8 libas_bitcell
xcell_one_9 vdd vdd wl_one_15 vdd 0 q_one_9 qb_one_9 libas_bitcell
xcell_one_10 vdd vdd wl_one_15 vdd 0 q_one_10 qb_one_10 libas_bitcell
xcell_one_11 vdd vdd wl_one_15 vdd 0 q_one_11 qb_one_11 libas_bitcell
xcell_one_12 vdd vdd wl_one_15 vdd 0 q_one_12 qb_one_12 libas_bitcell
xcell_one_13 vdd vdd wl_one_15 vdd 0 q_one_13 qb_one_13 libas_bitcell
xcell_one_14 vdd vdd wl_one_15 vdd 0 q_one_14 qb_one_14 libas_bitcell
xcell_one_15 bl_one blb_one wl_one_15 vdd 0 q_one_15 qb_one_15 libas_bitcell
.ic v(q_one_0)={vdd} v(qb_one_0)=0 v(q_one_1)={vdd} v(qb_one_1)=0 v(q_one_2)={vdd} v(qb_one_2)=0 v(q_one_3)={vdd} v(qb_one_3)=0
.ic v(q_one_4)={vdd} v(qb_one_4)=0 v(q_one_5)={vdd} v(qb_one_5)=0 v(q_one_6)={vdd} v(qb_one_6)=0 v(q_one_7)={vdd} v(qb_one_7)=0
.ic v(q_one_8)={vdd} v(qb_one_8)=0 v(q_one_9)={vdd} v(qb_one_9)=0 v(q_one_10)={vdd} v(qb_one_10)=0 v(q_one_11)={vdd} v(qb_one_11)=0
.ic v(q_one_12)={vdd} v(qb_one_12)=0 v(q_one_13)={vdd} v(qb_one_13)=0 v(q_one_14)={vdd} v(qb_one_14)=0 v(q_one_15)={vdd} v(qb_one_15)=0

* Alternating, cell 0 holding Q = 0
xhead_alt vdd vddp_alt 0 libas_header
xgen_alt vddp_alt 0 ren vwl_alt libas_lwl_gen
xdrv_alt_0 0 0 wl_alt_0 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_1 0 0 wl_alt_1 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_2 0 0 wl_alt_2 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_3 0 0 wl_alt_3 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_4 0 0 wl_alt_4 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_5 0 0 wl_alt_5 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_6 0 0 wl_alt_6 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_7 0 0 wl_alt_7 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_8 0 0 wl_alt_8 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_9 0 0 wl_alt_9 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_10 0 0 wl_alt_10 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_11 0 0 wl_alt_11 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_12 0 0 wl_alt_12 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_13 0 0 wl_alt_13 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_14 0 0 wl_alt_14 vddp_alt vwl_alt 0 libas_wl_drv
xdrv_alt_15 rsel 0 wl_alt_15 vddp_alt vwl_alt 0 libas_wl_drv
vbl_alt vdd bl_alt 0
vblb_alt vdd blb_alt 0
xcell_alt_0 vdd vdd wl_alt_15 vdd 0 q_alt_0 qb_alt_0 libas_bitcell
xcell_alt_1 vdd vdd wl_alt_15 vdd 0 q_alt_1 qb_alt_1 libas_bitcell
xcell_alt_2 vdd vdd wl_alt_15 vdd 0 q_alt_2 qb_alt_2 libas_bitcell
xcell_alt_3 vdd vdd wl_alt_15 vdd 0 q_alt_3 qb_alt_3 libas_bitcell
xcell_alt_4 vdd vdd wl_alt_15 vdd 0 q_alt_4 qb_alt_4 libas_bitcell
xcell_alt_5 vdd vdd wl_alt_15 vdd 0 q_alt_5 qb_alt_5 libas_bitcell
xcell_alt_6 vdd vdd wl_alt_15 vdd 0 q_alt_6 qb_alt_6 libas_bitcell
xcell_alt_7 vdd vdd wl_alt_15 vdd 0 q_alt_7 qb_alt_7 libas_bitcell
xcell_alt_8 vdd vdd wl_alt_15 vdd 0 q_alt_8 qb_alt_8 libas_bitcell
xcell_alt_9 vdd vdd wl_alt_15 vdd 0 q_alt_9 qb_alt_9 libas_bitcell
xcell_alt_10 vdd vdd wl_alt_15 vdd 0 q_alt_10 qb_alt_10 libas_bitcell
xcell_alt_11 vdd vdd wl_alt_15 vdd 0 q_alt_11 qb_alt_11 libas_bitcell
xcell_alt_12 vdd vdd wl_alt_15 vdd 0 q_alt_12 qb_alt_12 libas_bitcell
xcell_alt_13 vdd vdd wl_alt_15 vdd 0 q_alt_13 qb_alt_13 libas_bitcell
xcell_alt_14 vdd vdd wl_alt_15 vdd 0 q_alt_14 qb_alt_14 libas_bitcell
xcell_alt_15 bl_alt blb_alt wl_alt_15 vdd 0 q_alt_15 qb_alt_15 libas_bitcell
.ic v(q_alt_0)=0 v(qb_alt_0)={vdd} v(q_alt_1)={vdd} v(qb_alt_1)=0 v(q_alt_2)=0 v(qb_alt_2)={vdd} v(q_alt_3)={vdd} v(qb_alt_3)=0
.ic v(q_alt_4)=0 v(qb_alt_4)={vdd} v(q_alt_5)={vdd} v(qb_alt_5)=0 v(q_alt_6)=0 v(qb_alt_6)={vdd} v(q_alt_7)={vdd} v(qb_alt_7)=0
.ic v(q_alt_8)=0 v(qb_alt_8)={vdd} v(q_alt_9)={vdd} v(qb_alt_9)=0 v(q_alt_10)=0 v(qb_alt_10)={vdd} v(q_alt_11)={vdd} v(qb_alt_11)=0
.ic v(q_alt_12)=0 v(qb_alt_12)={vdd} v(q_alt_13)={vdd} v(qb_alt_13)=0 v(q_alt_14)=0 v(qb_alt_14)={vdd} v(q_alt_15)={vdd} v(qb_alt_15)=0

* Butterfly: xqforced has Q forced to s and gives QB = f(Q); xqbforced has QB forced to s and gives Q = g(QB).
vwlsnm wlsnm 0 0
vs s 0 0
xqforced vdd vdd wlsnm vdd 0 s qbfree libas_bitcell
xqbforced vdd vdd wlsnm vdd 0 qfree s libas_bitcell

.control
tran 10p 10.5n

* Peak of each row's word line
* At tt, fs_hot and sf_cold the peak is the kick at RSEL's fall (the driver's gate-drain coupling),
* 10 to 14 mV above the level that the word line holds before it.
meas tran wl_all0 max v(wl_zero_15) from=5n to=10n
meas tran wl_all1 max v(wl_one_15) from=5n to=10n
meas tran wl_alt max v(wl_alt_15) from=5n to=10n
let wl_read_all0_mv = wl_all0 * 1000
let wl_read_all1_mv = wl_all1 * 1000
let wl_read_alt_mv = wl_alt * 1000
print wl_read_all0_mv wl_read_all1_mv wl_read_alt_mv

* Read level and current
* Cell 15 of the highest row reads on its 0 side (BL in the all-0 row, BLB in the others), at the
* last time step within 1 uV of that row's peak (meas max can differ from every stored point in the
* last digits). On a tie the first of all 0, all 1 and alternating is taken.
let levels = vector(3)
let levels[0] = wl_all0
let levels[1] = wl_all1
let levels[2] = wl_alt
let wl_read = vecmax(levels)
if wl_all0 >= wl_read
  let at_peak = vecmax((v(wl_zero_15) ge wl_all0 - 1e-6) * time)
  set reader = vbl_zero
else
  if wl_all1 >= wl_read
    let at_peak = vecmax((v(wl_one_15) ge wl_all1 - 1e-6) * time)
    set reader = vblb_one
  else
    let at_peak = vecmax((v(wl_alt_15) ge wl_alt - 1e-6) * time)
    set reader = vblb_alt
  end
end
if at_peak < 5n
  echo static: no time step of the access reaches the read level
  quit 1
end
set peak_time = "$&at_peak"
meas tran iread find i($reader) at=$peak_time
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
