# The block's write path and the boost it needs

A write of 0 into the corner word (row 15, CSEL3) goes through bit 3's write driver, the data line
DL, the NMOS of column 15 in libas_colmux4 and the bitline (BLMON at row 15) into the cell. The
write driver's pull-down pd_dl sinks DL into NBL[3], and NBL sits at VSS through the switch of
libas_nbl_drv until BOOST_EN rises. Then the switch turns off and Cboost takes NBL, and with it the
whole path, below ground. We ran this write on the extracted libas_sram16x16 to see where the path
loses its level, measured CBL, and sized Cboost again.

In short, the path itself is sound. DIN = 0 pulls the right line, and little voltage sits across
the driver, the mux or the bitline. The level is lost on NBL itself, because the cell does not
flip and its pass gate keeps charging the floating boost node. A larger Cboost deepens the trough
but does not make the write succeed.

## Testbench

`write.sp` is a jinja2 template that `run.py` fills in. It runs the extracted block with the same
model lines, `.spiceinit` and `.options klu` as signoff's own runs, one ngspice thread, a 20 ps step
to 7 ns, and `.save` of the probed nodes only. Every cell starts at Q = 1 (`.ic` and `.nodeset`),
and DIN = 0 on all four bits, so column 15 is written with its inverse.

| signal | timing (50 % points, 100 ps edges) |
|---|---|
| PRE_N, REN, WE | rise at 1.0 ns, fall at 6.0 ns |
| RSEL[15], CSEL[3] | 1.5 to 5.5 ns |
| BOOST_EN | 3.5 to 6.0 ns |

This is the static bench's write, shifted to start at 0. The case `no_wl` is the same run with
RSEL[15] held at 0, so no cell is connected and the boost sees only the path. Inner nodes are found
by the devices they touch, so `run.py` keeps working after the layout changes.

| probe | node |
|---|---|
| nbl | NBL[3] port |
| dl_drv | DL at pd_dl's drain in the write driver |
| dl_mux, bl_mux | DL and BL at column 15's mux NMOS |
| blmon | BL of column 15 at row 15 |
| k | the switch's gate, the driven plate of Cboost |
| q, qb | q_15_15, qb_15_15 |

For every write `run.py` also sweeps the extracted libas_bitcell (`flip.sp`) at the write level of
that run, with BLB at VDD, and reports V_flip, the BL voltage at which Q first falls below QB. This
is the static bench's definition.

## Where the level goes

Run `cboost_4fF_tt/tt_write` (the committed design, Cboost 1.6 x 1.6 um, 4.10 fF at cap_typ) gives
these levels in mV.

| node | before the boost (3.4 ns) | trough | word line falls (5.69 ns) |
|---|---|---|---|
| nbl | 15.4 | -106.3 | 206.0 |
| dl_drv | 26.7 | -72.5 | 206.7 |
| dl_mux | 28.2 | -67.9 | 206.7 |
| bl_mux | 50.6 | -23.2 | 221.2 |
| blmon | 51.3 | -21.8 | 221.2 |
| q | 1076 | 978 | 1194 |

The polarity is right. With DIN = 0 the pull-down's gate (dl_pull) sits at 1.18 V, DL is pulled
and DLB is held at 1.12 V, and DL reaches the Q side of cell (15, 15). Before the boost, the cell's
current puts 15.4 mV across the switch, 11.3 mV across pd_dl, 1.5 mV along DL, 22.4 mV across the
mux and 0.7 mV along the bitline. When the word line falls, the whole path is within 15 mV of NBL.

The cell does not flip. The word line's write level is 780 mV, V_flip at that level is -85 mV, and
BLMON sits at +51 mV for the 2 ns before the boost, so Q only falls to 1.08 V. Once BOOST_EN rises,
the switch is off and NBL floats on Cboost. The cell's pass gate keeps sinking current from its
pull-up into the bitline, and that current now charges the whole path. NBL rises by 56 mV between
3.8 and 4.0 ns, about 13 uA into some 47 fF. BLMON is below ground only from 3.58 to 3.66 ns, NBL
crosses zero at 3.74 ns, and the path ends above the level it had before the boost. So the boost
as it is leaves the bitline at +221 mV, while without any boost it would have stayed at +51 mV.

The run without a word line (`cboost_4fF_tt/tt_no_wl`) shows what the path gives on its own. NBL
dips to -137 mV at 3.58 ns, the charge spreads to DL and BL within about 0.2 ns, and the whole path
settles at -112 mV. It then loses only 3 mV in 1.7 ns. Two later edges push BLMON further down.
CSEL[3] falls at 5.5 ns and couples the now floating bitline down by about 20 mV. At 6.0 ns WE,
PRE_N, REN and BOOST_EN fall together, and NBL dips to -192 mV and BLMON to -151 mV, its trough,
before the precharge pulls it up.

Two timing details showed up on the way. CSEL[3] falls with RSEL[15], but WLMON falls to half its
level only at 5.69 ns, so the bitlines are cut from the data lines some 0.15 ns before the word line
at the far cell closes. In that time the QB side's pass gate pulls BLBMON from 1.05 V down to 0.95 V
at tt and 0.86 V at fs_hot. The level taken as V_NBL is therefore that of a floating bitline.

## CBL

`cbl_path.py` reads CBL of the written path from the extraction with the functions of
`libas/sizing/extracted.py`. It counts the nets that move together in the boost, namely BLMON,
dl_3, NBL[3] and the idle pull-down's gate (dlb_pull, which its pull inverter holds at NBL). The
parts are the wiring to every other net, the drain and source junctions at zero bias (the path swings
only a few hundred mV about VSS), the gate overlaps to gates off the path, and the channels of the
two devices that conduct along it (column 15's mux NMOS and pd_dl). The cards and overlaps from NBL to
K are listed apart, because K falls with Cboost and adds to the boost. The cell's own pass gate and
Q node are left out.

| extraction | wiring | junctions | overlap | channel | CBL | NBL to K |
|---|---|---|---|---|---|---|
| Cboost 1.6 x 1.6 um, tt | 27.82 | 6.63 | 6.57 | 0.88 | 41.90 | 1.09 |
| Cboost 1.65 x 3.2 um, tt | 28.15 | 6.63 | 6.57 | 0.88 | 42.23 | 1.19 |

All figures are in fF. The other corners move CBL by less than 0.2 fF. The design had assumed 24 fF.

We checked CBL once against a boost on the extracted block. The runs without a word line give
Cboost (VDD / |dV| - 1), with dV the step of NBL from 0.1 ns before BOOST_EN rises to 0.25 ns after.

| run | Cboost, fF | dV, mV | effective CBL, fF |
|---|---|---|---|
| cboost_4fF_tt/tt_no_wl | 4.10 | -112.4 | 39.6 |
| cboost_8fF_no_wl/tt_no_wl | 8.31 | -185.9 | 45.3 |
| cboost_8fF_no_wl/fs_cold_cw_no_wl | 9.10 | -199.2 | 45.7 |
| cboost_8fF_no_wl/sf_hot_cw_no_wl | 9.10 | -193.1 | 47.5 |

The reader's 41.9 to 42.2 fF lies within 8 % of these. The effective CBL grows with the depth of the
boost, which is what forward-biased junctions on the path would do.

## Cboost

For -200 mV at BLMON at tt, the hand equation Cboost = CBL |V| / (VDD - |V|) with CBL = 41.9 fF
gives 8.4 fF. We set cboost_w = 1.65 um and cboost_l = 3.2 um (8.31 fF at cap_typ) in
design/sram16x16.toml. The path alone then settles at -185 mV at tt (-198 mV by hand), reaches
-209 mV at BLMON when CSEL falls and -221 mV at 6.0 ns.

The cell must stay 2.89 um wide or less. libas_nbl_drv sits in the last 3.2 um of its column group,
and the next group's sense amplifier starts at the group's edge. Square plates of 2.3, 2.0 and
1.8 um passed DRC on libas_nbl_drv and libas_sram16x4 alone, but failed in libas_sram16x16 at the
group boundaries on Cnt.b, Act.b and pSD.b in that order. So the plate grows in cboost_l, and the
cell is now 2.85 x 6.385 um. `signoff run signoff/sram16x16.toml --only drc,lvs,pex,lef -v` passes for
every cell, both blocks included, and both blocks grow by 1.305 um in height (62.82 x 75.96 um).

## Results per corner

Writes of the corner word (`cboost_4fF.txt`, `cboost_4fF_tt.txt`, `cboost_8fF.txt`). The trough and
the level at the word line's fall are BLMON's. The cell flipped in none of these runs. V_flip comes
from the 8.31 fF runs (and from `cboost_4fF_tt` at tt), whose write levels agree with the 4.10 fF
runs within 3 mV.

| corner | write level, mV | V_flip, mV | Cboost, fF | NBL trough, mV | BLMON trough, mV | BLMON at WL fall, mV | V_flip - V_NBL, mV |
|---|---|---|---|---|---|---|---|
| tt | 780 | -85 | 4.10 | -106 | -22 | 221 | -306 |
| tt | 780 | -85 | 8.31 | -178 | -77 | 211 | -296 |
| fs_hot | 763 | -10 | 3.71 | -89 | 12 | 279 | -289 |
| fs_hot | 763 | -10 | 7.52 | -156 | -38 | 266 | -276 |
| sf_cold | 767 | -180 | 3.71 | -111 | -45 | 156 | -336 |
| sf_cold | 767 | -180 | 7.52 | -177 | -100 | 147 | -327 |
| fs_cold_cw | 788 | -45 | 4.48 | -113 | -24 | 233 | -278 |
| fs_cold_cw | 788 | -45 | 9.10 | -187 | -82 | 223 | -268 |
| sf_hot_cw | 795 | -100 | 4.48 | -115 | -17 | 238 | -338 |
| sf_hot_cw | 795 | -100 | 9.10 | -184 | -73 | 224 | -324 |

The Cboost column is the MIM at the corner's cap model (0.9 x at cap_bcs, 1.1 x at cap_wcs for the
area term). The boost without a word line (`cboost_8fF_no_wl.txt`) gives these BLMON levels with
8.31 fF. The trough comes at 6.0 ns in every run.

| corner | BLMON trough, mV | settled, mV |
|---|---|---|
| tt | -221 | -185 |
| fs_cold_cw | -236 | -198 |
| sf_hot_cw | -207 | -192 |

So the new size keeps the path inside the nbl_undershoot window (-250 to -80 mV) even at its
deepest corner, as long as no cell fights it. With the cell fighting, the trough at BLMON misses
the window's -80 mV at tt, fs_hot and sf_hot_cw, and the level when the word line falls is positive
at every corner.

## What this means for the design

A bigger Cboost does not fix the write. The boost is a fixed charge, Cboost x VDD, and the
unflipped cell draws 13 to 18 uA from it, so it is used up in about 0.2 ns unless the cell flips in
that time. Holding the bitline 2 ns below ground against that current would take some 20 fF more.

The spec rows also constrain the cell. V_NBL at the word line's fall can never be below the
undershoot's trough, so with nbl_undershoot at -250 mV or above, write_margin of 150 mV needs
V_flip of -100 mV or higher at every acceptance corner. At the 767 mV write level of sf_cold we
measured -180 mV. This has to come from the bit cell's pg to pu ratio or from the word line's write
level. Neither is part of this study.

## Running it

```
.venv/bin/python -m libas build
signoff extract signoff/sram16x16.toml libas_sram16x16 libas_bitcell --to build/extracted
.venv/bin/python doc/studies/write_path/run.py tt fs_hot sf_cold fs_cold_cw sf_hot_cw --tag cboost_8fF
.venv/bin/python doc/studies/write_path/run.py tt fs_cold_cw sf_hot_cw --case no_wl --tag cboost_8fF_no_wl
.venv/bin/python doc/studies/write_path/cbl_path.py tt fs_hot sf_cold fs_cold_cw sf_hot_cw
.venv/bin/python doc/studies/write_path/cbl_path.py --boost build/write_path/cboost_8fF_no_wl/tt_no_wl
```

The 4.10 fF runs used the committed design before this change, built and extracted to
build/extracted_cb4 and passed with `--netlist`. Each run took 2 to 4 minutes of wall time with two
at once (one sf_cold run took 12 minutes while the machine was busy). Runs go to
build/write_path/TAG/CORNER_CASE, and each group's figures to TAG.txt here.
