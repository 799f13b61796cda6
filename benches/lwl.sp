* lwl: the word line of libas_lwl_gen under access, its wake with REN = 0, and its DC level with REN held at 1
* Default tolerances: at reltol 1e-5 the operating point of VWL, set by the bleeder's off current, fails
* every Newton homotopy at sf_cold and falls back to a pseudo-transient op that ignores .ic.
.options itl1=500
* KLU gave the default solver's figures to 0.1 mV at tt and sf_cold, in 80 s against 90 s at tt.
.options klu
* Step control: ngspice's truncation-error control sets the step, up to 50 ps, with trtol 1 in place
* of the default 7 (the study "CI budget" (doc/studies/ci_budget) compares it with a forced 10 ps step).
.options trtol=1
.param vdd=1.2

vdd vdd 0 {vdd}

* Access instance controls
vsleep sleep 0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0)
vren ren 0 pwl(0 0
+ 20.95n 0 21.05n {vdd} 25.95n {vdd} 26.05n 0
+ 30.95n 0 31.05n {vdd} 35.95n {vdd} 36.05n 0
+ 40.95n 0 41.05n {vdd} 45.95n {vdd} 46.05n 0
+ 50.95n 0 51.05n {vdd} 55.95n {vdd} 56.05n 0
+ 60.95n 0 61.05n {vdd} 65.95n {vdd} 66.05n 0
+ 70.95n 0 71.05n {vdd} 75.95n {vdd} 76.05n 0
+ 80.95n 0 81.05n {vdd} 85.95n {vdd} 86.05n 0
+ 90.95n 0 91.05n {vdd} 95.95n {vdd} 96.05n 0
+ 100.95n 0 101.05n {vdd} 105.95n {vdd} 106.05n 0
+ 110.95n 0 111.05n {vdd} 115.95n {vdd} 116.05n 0
+ 120.95n 0 121.05n {vdd} 125.95n {vdd} 126.05n 0
+ 130.95n 0 131.05n {vdd} 135.95n {vdd} 136.05n 0
+ 140.95n 0 141.05n {vdd} 145.95n {vdd} 146.05n 0
+ 150.95n 0 151.05n {vdd} 155.95n {vdd} 156.05n 0
+ 160.95n 0 161.05n {vdd} 165.95n {vdd} 166.05n 0
+ 170.95n 0 171.05n {vdd} 175.95n {vdd} 176.05n 0)
vrsel15 rsel15 0 pwl(0 0
+ 21.45n 0 21.55n {vdd} 25.45n {vdd} 25.55n 0
+ 31.45n 0 31.55n {vdd} 35.45n {vdd} 35.55n 0
+ 41.45n 0 41.55n {vdd} 45.45n {vdd} 45.55n 0
+ 51.45n 0 51.55n {vdd} 55.45n {vdd} 55.55n 0
+ 61.45n 0 61.55n {vdd} 65.45n {vdd} 65.55n 0
+ 71.45n 0 71.55n {vdd} 75.45n {vdd} 75.55n 0
+ 81.45n 0 81.55n {vdd} 85.45n {vdd} 85.55n 0
+ 91.45n 0 91.55n {vdd} 95.45n {vdd} 95.55n 0
+ 101.45n 0 101.55n {vdd} 105.45n {vdd} 105.55n 0
+ 111.45n 0 111.55n {vdd} 115.45n {vdd} 115.55n 0
+ 121.45n 0 121.55n {vdd} 125.45n {vdd} 125.55n 0
+ 131.45n 0 131.55n {vdd} 135.45n {vdd} 135.55n 0
+ 141.45n 0 141.55n {vdd} 145.45n {vdd} 145.55n 0
+ 151.45n 0 151.55n {vdd} 155.45n {vdd} 155.55n 0
+ 161.45n 0 161.55n {vdd} 165.45n {vdd} 165.55n 0
+ 171.45n 0 171.55n {vdd} 175.45n {vdd} 175.55n 0)

* Access instance: wake, then 16 accesses of row 15
xhdr vdd vddp sleep libas_header
xgen vddp 0 ren vwl libas_lwl_gen
xdrv0 0 sleep wl0 vddp vwl 0 libas_wl_drv
xdrv1 0 sleep wl1 vddp vwl 0 libas_wl_drv
xdrv2 0 sleep wl2 vddp vwl 0 libas_wl_drv
xdrv3 0 sleep wl3 vddp vwl 0 libas_wl_drv
xdrv4 0 sleep wl4 vddp vwl 0 libas_wl_drv
xdrv5 0 sleep wl5 vddp vwl 0 libas_wl_drv
xdrv6 0 sleep wl6 vddp vwl 0 libas_wl_drv
xdrv7 0 sleep wl7 vddp vwl 0 libas_wl_drv
xdrv8 0 sleep wl8 vddp vwl 0 libas_wl_drv
xdrv9 0 sleep wl9 vddp vwl 0 libas_wl_drv
xdrv10 0 sleep wl10 vddp vwl 0 libas_wl_drv
xdrv11 0 sleep wl11 vddp vwl 0 libas_wl_drv
xdrv12 0 sleep wl12 vddp vwl 0 libas_wl_drv
xdrv13 0 sleep wl13 vddp vwl 0 libas_wl_drv
xdrv14 0 sleep wl14 vddp vwl 0 libas_wl_drv
xdrv15 rsel15 sleep wl15 vddp vwl 0 libas_wl_drv
* Each cell netlist has one WL pin and no wire to its neighbour, so the 16 cells share wl15 and its
* peak stands for the far end (cell 15).
xcell0 vdd vdd wl15 vdd 0 q0 qb0 libas_bitcell
xcell1 vdd vdd wl15 vdd 0 q1 qb1 libas_bitcell
xcell2 vdd vdd wl15 vdd 0 q2 qb2 libas_bitcell
xcell3 vdd vdd wl15 vdd 0 q3 qb3 libas_bitcell
xcell4 vdd vdd wl15 vdd 0 q4 qb4 libas_bitcell
xcell5 vdd vdd wl15 vdd 0 q5 qb5 libas_bitcell
xcell6 vdd vdd wl15 vdd 0 q6 qb6 libas_bitcell
xcell7 vdd vdd wl15 vdd 0 q7 qb7 libas_bitcell
xcell8 vdd vdd wl15 vdd 0 q8 qb8 libas_bitcell
xcell9 vdd vdd wl15 vdd 0 q9 qb9 libas_bitcell
xcell10 vdd vdd wl15 vdd 0 q10 qb10 libas_bitcell
xcell11 vdd vdd wl15 vdd 0 q11 qb11 libas_bitcell
xcell12 vdd vdd wl15 vdd 0 q12 qb12 libas_bitcell
xcell13 vdd vdd wl15 vdd 0 q13 qb13 libas_bitcell
xcell14 vdd vdd wl15 vdd 0 q14 qb14 libas_bitcell
xcell15 vdd vdd wl15 vdd 0 q15 qb15 libas_bitcell
.ic v(q0)=0 v(qb0)={vdd} v(q1)={vdd} v(qb1)=0 v(q2)=0 v(qb2)={vdd} v(q3)={vdd} v(qb3)=0
.ic v(q4)=0 v(qb4)={vdd} v(q5)={vdd} v(qb5)=0 v(q6)=0 v(qb6)={vdd} v(q7)={vdd} v(qb7)=0
.ic v(q8)=0 v(qb8)={vdd} v(q9)={vdd} v(qb9)=0 v(q10)=0 v(qb10)={vdd} v(q11)={vdd} v(qb11)=0
.ic v(q12)=0 v(qb12)={vdd} v(q13)={vdd} v(qb13)=0 v(q14)=0 v(qb14)={vdd} v(q15)={vdd} v(qb15)=0
* Start from sleep with the periphery discharged. Without uic, .ic also reaches the nets' extracted pieces.
.ic v(vddp)=0 v(vwl)=0

* DC instance: awake, REN and RSEL[15] held at 1
xhdr_dc vdd vddp_dc 0 libas_header
xgen_dc vddp_dc 0 vdd vwl_dc libas_lwl_gen
xdrv_dc0 0 0 wl_dc0 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc1 0 0 wl_dc1 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc2 0 0 wl_dc2 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc3 0 0 wl_dc3 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc4 0 0 wl_dc4 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc5 0 0 wl_dc5 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc6 0 0 wl_dc6 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc7 0 0 wl_dc7 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc8 0 0 wl_dc8 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc9 0 0 wl_dc9 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc10 0 0 wl_dc10 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc11 0 0 wl_dc11 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc12 0 0 wl_dc12 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc13 0 0 wl_dc13 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc14 0 0 wl_dc14 vddp_dc vwl_dc 0 libas_wl_drv
xdrv_dc15 vdd 0 wl_dc15 vddp_dc vwl_dc 0 libas_wl_drv
xcell_dc0 vdd vdd wl_dc15 vdd 0 q_dc0 qb_dc0 libas_bitcell
xcell_dc1 vdd vdd wl_dc15 vdd 0 q_dc1 qb_dc1 libas_bitcell
xcell_dc2 vdd vdd wl_dc15 vdd 0 q_dc2 qb_dc2 libas_bitcell
xcell_dc3 vdd vdd wl_dc15 vdd 0 q_dc3 qb_dc3 libas_bitcell
xcell_dc4 vdd vdd wl_dc15 vdd 0 q_dc4 qb_dc4 libas_bitcell
xcell_dc5 vdd vdd wl_dc15 vdd 0 q_dc5 qb_dc5 libas_bitcell
xcell_dc6 vdd vdd wl_dc15 vdd 0 q_dc6 qb_dc6 libas_bitcell
xcell_dc7 vdd vdd wl_dc15 vdd 0 q_dc7 qb_dc7 libas_bitcell
xcell_dc8 vdd vdd wl_dc15 vdd 0 q_dc8 qb_dc8 libas_bitcell
xcell_dc9 vdd vdd wl_dc15 vdd 0 q_dc9 qb_dc9 libas_bitcell
xcell_dc10 vdd vdd wl_dc15 vdd 0 q_dc10 qb_dc10 libas_bitcell
xcell_dc11 vdd vdd wl_dc15 vdd 0 q_dc11 qb_dc11 libas_bitcell
xcell_dc12 vdd vdd wl_dc15 vdd 0 q_dc12 qb_dc12 libas_bitcell
xcell_dc13 vdd vdd wl_dc15 vdd 0 q_dc13 qb_dc13 libas_bitcell
xcell_dc14 vdd vdd wl_dc15 vdd 0 q_dc14 qb_dc14 libas_bitcell
xcell_dc15 vdd vdd wl_dc15 vdd 0 q_dc15 qb_dc15 libas_bitcell
.nodeset v(q_dc0)=0 v(qb_dc0)={vdd} v(q_dc1)={vdd} v(qb_dc1)=0 v(q_dc2)=0 v(qb_dc2)={vdd} v(q_dc3)={vdd} v(qb_dc3)=0
.nodeset v(q_dc4)=0 v(qb_dc4)={vdd} v(q_dc5)={vdd} v(qb_dc5)=0 v(q_dc6)=0 v(qb_dc6)={vdd} v(q_dc7)={vdd} v(qb_dc7)=0
.nodeset v(q_dc8)=0 v(qb_dc8)={vdd} v(q_dc9)={vdd} v(qb_dc9)=0 v(q_dc10)=0 v(qb_dc10)={vdd} v(q_dc11)={vdd} v(qb_dc11)=0
.nodeset v(q_dc12)=0 v(qb_dc12)={vdd} v(q_dc13)={vdd} v(qb_dc13)=0 v(q_dc14)=0 v(qb_dc14)={vdd} v(q_dc15)={vdd} v(qb_dc15)=0

.control
tran 10p 181n 0 50p

* DC level from the operating point
let vwl_dc_mv = v(vwl_dc)[0] * 1000
print vwl_dc_mv

* Wake: the last time VWL is more than 10 mV below the level VDDP reaches at 20 ns. A rail still short of
* it at 20 ns prints no vwl_wake_ns, which fails the run.
meas tran vddp_woke find v(vddp) at=20n
let wake_gap = vddp_woke - v(vwl)
meas tran wake_gap_end find wake_gap at=20n
if wake_gap_end < 0.01
  meas tran vwl_woke when wake_gap=0.01 fall=last from=1n to=20n
  let vwl_wake_ns = (vwl_woke - 1e-9) * 1e9
  print vwl_wake_ns
else
  echo "lwl: VWL is still more than 10 mV below VDDP at the end of the wake window"
end

* Word-line peak of each access, one 10 ns cycle each from 21 ns. Note that the peak can sit on RSEL's
* falling edge, which couples some 10 mV into the word line for about 100 ps before it falls.
let wl_mv = v(wl15) * 1000
meas tran wl_peak_1_mv max wl_mv from=21n to=31n
meas tran wl_peak_2_mv max wl_mv from=31n to=41n
meas tran wl_peak_3_mv max wl_mv from=41n to=51n
meas tran wl_peak_4_mv max wl_mv from=51n to=61n
meas tran wl_peak_5_mv max wl_mv from=61n to=71n
meas tran wl_peak_6_mv max wl_mv from=71n to=81n
meas tran wl_peak_7_mv max wl_mv from=81n to=91n
meas tran wl_peak_8_mv max wl_mv from=91n to=101n
meas tran wl_peak_9_mv max wl_mv from=101n to=111n
meas tran wl_peak_10_mv max wl_mv from=111n to=121n
meas tran wl_peak_11_mv max wl_mv from=121n to=131n
meas tran wl_peak_12_mv max wl_mv from=131n to=141n
meas tran wl_peak_13_mv max wl_mv from=141n to=151n
meas tran wl_peak_14_mv max wl_mv from=151n to=161n
meas tran wl_peak_15_mv max wl_mv from=161n to=171n
meas tran wl_peak_16_mv max wl_mv from=171n to=181n
.endc
.end
