* write trip, static noise margins and word-line charge of one libas_bitcell
.include header.spice
.include cells.spice
.param wl_charge=0.85

vdd vdd 0 {vdd}

* Bitline sweep
* The cell holds Q = 1 with BLB at VDD while BL falls from VDD.
vwlwrite wlwrite 0 0
vblwrite blwrite 0 {vdd}
xwrite blwrite vdd wlwrite vdd 0 qwrite qbwrite libas_bitcell
.nodeset v(qwrite)={vdd} v(qbwrite)=0

* Butterfly
vwlsnm wlsnm 0 0
vs s 0 0
xqforced vdd vdd wlsnm vdd 0 s qbfree libas_bitcell
xqbforced vdd vdd wlsnm vdd 0 qfree s libas_bitcell

* Word-line charge
* Only the pass gates' gates hang on wlramp, so its charge is the cell's share of C_WL even
* while the Q = 0 side conducts read current from vblramp.
vblramp blramp 0 {vdd}
vwlramp wlramp 0 pwl(0 0 1n 0 9n {wl_charge} 10n {wl_charge})
xramp blramp blramp wlramp vdd 0 qramp qbramp libas_bitcell
.ic v(qramp)=0 v(qbramp)={vdd}

.control
op
let supply = v(vdd)
let top = floor(supply / 0.005 + 0.5) * 0.005
set sweep_top = "$&top"
set supply_level = "$&supply"

* Three write levels, 1 mV steps
alter vwlwrite dc = 0.80
dc vblwrite $sweep_top -0.6 -0.001
wrdata bitline_800.txt v(qwrite) v(qbwrite)
alter vwlwrite dc = 0.84
dc vblwrite $sweep_top -0.6 -0.001
wrdata bitline_840.txt v(qwrite) v(qbwrite)
alter vwlwrite dc = 0.88
dc vblwrite $sweep_top -0.6 -0.001
wrdata bitline_880.txt v(qwrite) v(qbwrite)

* Read, hold and unassisted butterflies, 5 mV steps
alter vwlsnm dc = 0.86
dc vs 0 $sweep_top 0.005
wrdata butterfly_read.txt v(qbfree) v(qfree)
alter vwlsnm dc = 0
dc vs 0 $sweep_top 0.005
wrdata butterfly_hold.txt v(qbfree) v(qfree)
alter vwlsnm dc = $supply_level
dc vs 0 $sweep_top 0.005
wrdata butterfly_unassisted.txt v(qbfree) v(qfree)

tran 5p 10n
meas tran wl_charge integ i(vwlramp) from=0.5n to=9.5n
let cell_wl_ff = -wl_charge / 0.85 * 1e15
print cell_wl_ff
.endc
.end
