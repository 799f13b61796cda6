# libas_write_drv: the write driver of one data bit

The write driver sits below libas_colmux4 and drives its data lines during a write. With WE = 1 it
pulls DL to NBL for DIN = 0, or DLB for DIN = 1, and holds the other line at VDDP. With WE = 0 it
leaves both lines alone. NBL is the boost node of libas_nbl_drv. It sits at VSS until the boost
takes it below ground while the word line is still up (`libas_nbl_drv.md` gives the level of the
NBL driver alone, on 13 fF of lumped bitline). On the block the bypassed write
has flipped the cell before the boost fires, and the written bitline at the far cell reaches -97.4
to -118.3 mV in a write of 0 (BL, the rw bench) and -87.5 to -106.7 mV in a write of 1 (BLB, the
write1 bench), at each bench's corners (`doc/studies/rw`, commit 33d487a).

| port | direction | meaning |
|---|---|---|
| DIN | in | data to write |
| WE | in | write enable |
| DL, DLB | inout | data lines, shared with libas_colmux4 and libas_sense_amp |
| NBL | inout | boost node, the pull-downs' source |
| VDDP | supply | periphery supply |
| VSS | ground | ground and substrate |

## Operation

Two NAND2 gates on VDDP and VSS decode the write. dl_pull_n = NAND(WE, din_n) goes low only for a
write of 0, and dlb_pull_n = NAND(WE, DIN) only for a write of 1, with din_n from a local inverter.
Each NAND output drives two gates:

- a pull inverter, whose PMOS is on VDDP and whose NMOS source is on NBL. Its output (dl_pull or
  dlb_pull) is the gate of the line's pull-down (pd_dl from DL to NBL, pd_dlb from DLB to NBL).
- the hold PMOS of the other line (hold_dlb from DLB to VDDP for dl_pull_n, hold_dl for
  dlb_pull_n).

| WE | DIN | dl_pull | dlb_pull | pd_dl | pd_dlb | hold_dl | hold_dlb | DL | DLB |
|---|---|---|---|---|---|---|---|---|---|
| 0 | x | NBL | NBL | off | off | off | off | not driven | not driven |
| 1 | 0 | VDDP | NBL | on | off | off | on | NBL | VDDP |
| 1 | 1 | NBL | VDDP | off | on | on | off | VDDP | NBL |

Every device is an sg13_lv device of length `l`, and every NMOS body is on VSS.

| field | devices | default (um) |
|---|---|---|
| wd_n_w | pd_dl, pd_dlb | 1.0 |
| wd_p_w | hold_dl, hold_dlb | 0.5 |
| logic_p_w | PMOS of the DIN inverter, the NANDs and the pull inverters | 0.3 |
| logic_n_w | NMOS of the DIN inverter and the NANDs | 0.3 |
| gate_n_w | NMOS of the two pull inverters | 0.15 |
| l | every device | 0.13 |

## Why the idle pull-down's gate sits on NBL

During a boosted write of 0, pd_dlb is the idle pull-down. DLB is held at VDDP and its source is
at NBL, about 1.48 V below. If its gate were held at VSS, as the NOR gates of the previous version
did, the boost would give it about +0.28 V of Vgs, and it would conduct and bleed the boost before
the word line falls. So the pull inverters take their low level from NBL, and the idle gate follows
NBL down with Vgs = 0. The pull signals swing the full VDDP to NBL, while the NANDs and the hold
gates stay on VDDP and VSS.

## What still leaks

The active side's pull inverter NMOS (dl_pull_inv_n in a write of 0) has its gate at VSS from the
NAND and its source on NBL. During the boost it has +0.28 V of Vgs and conducts from VDDP, through
its own PMOS, into NBL. It only has to pull a pull-down's gate to NBL at the end of the write, so
`gate_n_w` keeps it small. It stays at the shortest length, because in this kit a longer NMOS
leaks more.

A scratch DC run (schematic, mos_fs at 120 C, NBL held at -0.28 V, WE = 1, DIN = 0, DL and DLB
driven only by the cell, deck not kept) gave these currents into NBL:

| cell | into NBL |
|---|---|
| previous version (NOR gates on VSS) | 2.46 uA |
| this version, default sizes | 0.81 uA |

Of the 0.81 uA, 0.80 uA flows through dl_pull_inv_n. Note that the kit's minimum width does not
give the least leakage. In single-device scratch runs under the same bias, a 0.15 um NMOS leaked
0.80 uA and a 0.21 um one 0.58 uA, and the whole cell with `gate_n_w` = 0.2 um drew 0.59 uA. So the
design file sets `gate_n_w` to 0.2 um (the field's default stays at the kit minimum). In the boost
hold case of the periphery characterisation (tests/test_periphery_char.py, fs_hot) the change from
0.15 to 0.2 um moved the bleed from 15.2 to 15.0 mV. At that trough (-126 mV) the off cells' pass
gates on the boosted bitline leak more than this device (doc/design_review.rst, P-1).

The boost also puts about 1.48 V from gate to source on the active pull-down and on the idle pull
inverter's NMOS, and from gate to drain on the idle inverter's PMOS. Sign-off does not check
voltages across devices.

## Floorplan

The cell is 10.76 x 5.87 um at the defaults (`signoff run signoff/sram16x16.toml --only
drc,lvs,pex,lef`), within four bit-cell column pitches (13.44 um). Nine device lengths sit side by
side, so the gate length sets the width. At the default widths l = 0.425 um is the longest that
fits.

From the bottom up: a substrate tie (ptap, VSS rail on Metal1) along the bottom edge, the NMOS row,
a routing channel, the PMOS row, an NWell tie (ntap, VDDP rail on Metal1), and the three data lines
on Metal3 from side edge to side edge, NBL lowest and DLB on top. Both rows hold nine single-finger
devices in nine columns, a PMOS over an NMOS:

| column | PMOS | NMOS |
|---|---|---|
| 1 | din_inv_p | din_inv_n |
| 2 | dl_nand_p1 | dl_nand_n1 |
| 3 | dl_nand_p2 | dl_nand_n2 |
| 4 | dl_pull_inv_p | dl_pull_inv_n |
| 5 | hold_dl | pd_dl |
| 6 | hold_dlb | pd_dlb |
| 7 | dlb_pull_inv_p | dlb_pull_inv_n |
| 8 | dlb_nand_p2 | dlb_nand_n2 |
| 9 | dlb_nand_p1 | dlb_nand_n1 |

Neighbours in a row that share a net are joined by a Metal1 bridge. Each pull inverter's NMOS sits
beside its pull-down, so the two share NBL through a bridge, and NBL rises on Metal3 from each
pull-down's source into the NBL line. The channel holds five Metal2 tracks (din_n, dl_pull and
dlb_pull on the lowest, then WE, DIN, dl_pull_n and dlb_pull_n). A gate reaches its track by a
Metal1 line and a Via1, and a source or drain by a Via1 and Via2 stack and a Metal3 line, which also
joins the PMOS and NMOS strips of one net in one column. DL and DLB join their hold PMOS and
pull-down on such a line and cross the NBL line on Metal2. DIN and WE enter on Metal3 at the bottom
edge, left of the devices. The cell ties its own wells (DR-4), so it passes DRC and LVS alone.
