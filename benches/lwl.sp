* lwl: VWL of libas_lwl_gen with REN = 1 and REN = 0, and its settling after REN rises
* xgen_dc holds REN = 1 throughout, so its VWL is the lowered DC level. xgen_tr starts in the bypass
* (REN = 0, P1 charges VWL to VDDP) and REN rises at 20 ns: only the bleeder's off current pulls VWL back
* down, so the window is 200 us.
* Default tolerances: at reltol 1e-5 the operating point of VWL, set by the bleeder's off current, fails
* every Newton homotopy at sf_cold and falls back to a pseudo-transient op that ignores .ic.
.options itl1=500
.param vdd=1.2

vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vren_dc ren_dc 0 {vdd}
vren_tr ren_tr 0 pwl(0 0 20n 0 20.1n {vdd})

xgen_dc vddp 0 ren_dc vwl_dc libas_lwl_gen
xgen_tr vddp 0 ren_tr vwl_tr libas_lwl_gen
xa0 vdd vdd vwl_dc vdd 0 qa0 qba0 libas_bitcell
xa1 vdd vdd vwl_dc vdd 0 qa1 qba1 libas_bitcell
xa2 vdd vdd vwl_dc vdd 0 qa2 qba2 libas_bitcell
xa3 vdd vdd vwl_dc vdd 0 qa3 qba3 libas_bitcell
xa4 vdd vdd vwl_dc vdd 0 qa4 qba4 libas_bitcell
xa5 vdd vdd vwl_dc vdd 0 qa5 qba5 libas_bitcell
xa6 vdd vdd vwl_dc vdd 0 qa6 qba6 libas_bitcell
xa7 vdd vdd vwl_dc vdd 0 qa7 qba7 libas_bitcell
xa8 vdd vdd vwl_dc vdd 0 qa8 qba8 libas_bitcell
xa9 vdd vdd vwl_dc vdd 0 qa9 qba9 libas_bitcell
xa10 vdd vdd vwl_dc vdd 0 qa10 qba10 libas_bitcell
xa11 vdd vdd vwl_dc vdd 0 qa11 qba11 libas_bitcell
xa12 vdd vdd vwl_dc vdd 0 qa12 qba12 libas_bitcell
xa13 vdd vdd vwl_dc vdd 0 qa13 qba13 libas_bitcell
xa14 vdd vdd vwl_dc vdd 0 qa14 qba14 libas_bitcell
xa15 vdd vdd vwl_dc vdd 0 qa15 qba15 libas_bitcell
xb0 vdd vdd vwl_tr vdd 0 qb0 qbb0 libas_bitcell
xb1 vdd vdd vwl_tr vdd 0 qb1 qbb1 libas_bitcell
xb2 vdd vdd vwl_tr vdd 0 qb2 qbb2 libas_bitcell
xb3 vdd vdd vwl_tr vdd 0 qb3 qbb3 libas_bitcell
xb4 vdd vdd vwl_tr vdd 0 qb4 qbb4 libas_bitcell
xb5 vdd vdd vwl_tr vdd 0 qb5 qbb5 libas_bitcell
xb6 vdd vdd vwl_tr vdd 0 qb6 qbb6 libas_bitcell
xb7 vdd vdd vwl_tr vdd 0 qb7 qbb7 libas_bitcell
xb8 vdd vdd vwl_tr vdd 0 qb8 qbb8 libas_bitcell
xb9 vdd vdd vwl_tr vdd 0 qb9 qbb9 libas_bitcell
xb10 vdd vdd vwl_tr vdd 0 qb10 qbb10 libas_bitcell
xb11 vdd vdd vwl_tr vdd 0 qb11 qbb11 libas_bitcell
xb12 vdd vdd vwl_tr vdd 0 qb12 qbb12 libas_bitcell
xb13 vdd vdd vwl_tr vdd 0 qb13 qbb13 libas_bitcell
xb14 vdd vdd vwl_tr vdd 0 qb14 qbb14 libas_bitcell
xb15 vdd vdd vwl_tr vdd 0 qb15 qbb15 libas_bitcell
.nodeset v(qa0)=0 v(qba0)={vdd} v(qb0)=0 v(qbb0)={vdd} v(qa1)={vdd} v(qba1)=0 v(qb1)={vdd} v(qbb1)=0

.control
* 50 ns steps: the settling after REN rises takes microseconds (the bleeder's off current).
tran 50n 200u 0 50n
meas tran vwl_level find v(vwl_dc) at=200u
meas tran vwl_bypass find v(vwl_tr) at=19n
let vwl_mv = vwl_level * 1000
let vwl_bypass_mv = vwl_bypass * 1000
print vwl_mv vwl_bypass_mv
* Settling: the last time that VWL of xgen_tr is more than 10 mV above the lowered level. Where
* the bypass level is already within 10 mV, it is 0; where VWL is still above at the end of the
* window, the bench prints the window as a lower bound (ren_settle_open_ns) and no ren_settle_ns.
let vwl_gap = v(vwl_tr) - v(vwl_dc)
let gap_max = vecmax(vwl_gap)
let gap_end = vwl_gap[length(vwl_gap) - 1]
if gap_max < 0.01
  let ren_settle_ns = 0
  print ren_settle_ns
else
  if gap_end > 0.01
    let ren_settle_open_ns = 200u * 1e9 - 20.1
    print ren_settle_open_ns
  else
    meas tran t_settled when vwl_gap=0.01 fall=last
    let ren_settle_ns = (t_settled - 20.1e-9) * 1e9
    print ren_settle_ns
  end
end
.endc
.end
