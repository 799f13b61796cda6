# libas_colmux4: the 4:1 column mux of one data bit

The mux is four bit-cell columns wide (4 x 3.36 um) and connects one of four columns to the data
lines DL and DLB. It also holds the data lines' precharge.

| port | meaning |
|---|---|
| BL0..3, BLB0..3 | bitlines of the four columns |
| CSEL0..3 | one-hot column select |
| PRE_N | 0: precharge and equalise DL and DLB |
| DL, DLB | data lines to the sense amplifier and the write driver |
| VDDP, VSS | periphery supply, ground |

## Operation

Each column i has an NMOS from BL<i> to DL and one from BLB<i> to DLB, gated by CSEL<i>. These are
the write path, because an NMOS passes the negative bitline level. A PMOS pair on the same nodes,
gated by CSEL_N<i>, is the read path near VDDP. A local inverter on VDDP makes CSEL_N<i> from
CSEL<i>.

While PRE_N = 0, pre_dl ties DL to VDDP, pre_dlb ties DLB to VDDP and the equaliser eq_dl joins the
two, so the data lines stand at VDDP when a column is selected. Without them DL and DLB would float
at a level set by leakage whenever every CSEL and WE is low, and a data line left low pulls down the
bitline that should stay high once CSEL connects them (P-7 in `doc/design_review.rst`). All three
are off while PRE_N = 1, through the read and through the boosted write, where DL or DLB goes below
ground and their drain junctions stay reverse biased.

| device | kind | field | default width, um |
|---|---|---|---|
| pre_dl, pre_dlb | sg13_lv_pmos | dl_pre_w | 0.4 |
| eq_dl | sg13_lv_pmos | dl_eq_w | 0.3 |

All three take the cell's length l. Their junctions add to the capacitance of the written path
(CBL), which sets the boost depth, so they are kept small. In a scratch ngspice deck (not kept) on
the extracted cell at ss_cold, with every bitline at VDDP, every CSEL low, DL and DLB started at 0 V and 15 fF on each
besides the cell's own, both lines came within 10 mV of VDDP 0.65 ns after PRE_N's 50 % point
(0.48 ns with 10 fF, 0.67 ns at fs_hot with 15 fF), inside the 1 ns that
tests/test_periphery_char.py allows the bitlines' precharge. In the rw bench on the extracted block
(`signoff sim signoff/sram16x16.toml rw --samples 0`, outside CI) the write of 0's shallowest
undershoot, at fs_hot, was -97.3 mV with these devices against -99.2 mV without them (commit
ccd295b), both before the column groups' shield (P-8). On this design it is -97.4 mV in the write of
0 and -87.5 mV in the write of 1 (`doc/studies/rw`, `corners.txt` and `write1.txt`). The rw bench's
40 mismatch samples at fs_hot, in the build with these devices and before the shield (`signoff sim
signoff/sram16x16.toml rw --corner fs_hot`), gave no failed read, no failed write and no flipped
half-selected cell, bl_diff_mv of at least 1057.4 mV and nbl_mv (write of 0) from -100.1 to
-93.5 mV.

## Floorplan

One slice per column, the slice of column i over x in [3.36 i, 3.36 (i + 1)]. From the bottom up: a
substrate tie (ptap, VSS rail on Metal1); the gate pads of the NMOS mux pair, with CSEL<i> arriving
on Metal2 from the bottom edge at the BL device's pad; the NMOS row, left to right mux_n_bl (BL, DL),
inv_n (VSS, CSEL_N) and mux_n_blb (DLB, BLB); a gap that holds the CSEL poly bar (the three NMOS
gates and the inverter's gate in one poly) and the Metal1 straps joining each NMOS terminal to the
PMOS terminal above it; the PMOS row in the same order; the CSEL_N poly bar over it, joining the two
PMOS mux gates and contacted on the inverter's drain; an NWell tie (ntap, VDDP rail); and the data
lines' precharge row along the top edge. The inverter's source straps cross the gate bars on Metal1
to reach the rails, which is why both bars are poly. DL runs on Metal3 at the NMOS row's contacts
and DLB on Metal3 at the PMOS row's, both leaving at the left and right edges. BL<i> and BLB<i>
enter on Metal2 at the top edge over libas_bitcell's BL and BLB lines, pass the precharge row and
jog onto the PMOS row's outer contacts under the NWell tie.

The precharge row sits over slice 0 and shares one Activ: pre_dl (VDDP, DL), eq_dl (DL, DLB) and
pre_dlb (DLB, VDDP), left to right. Its two VDDP strips run down into the tie's rail. A poly bar
over the row joins the three gates and is contacted right of the row, where a Via1 brings PRE_N up
on Metal2 to the top edge between BLB0 and BL1. DL and DLB leave their strips through Via1 and drop
on Metal2 through slice 0's free column between the DL and DLB stacks, DL to a Via2 on its Metal3
line and DLB into the DLB stack's Metal2 (or, where the stack stands closer than M2.b to BLB0's
line, to a Via2 of its own). The row keeps Act.b and pSD.d1 from the tie and NW.c under the top
edge, which makes the cell 0.80 um taller (13.44 x 4.43 um at the defaults).

The slices are not quite periodic. Each row of twelve devices keeps NW.c inside the NWell's ends at
the cell's edges, and a slice has less than twice NW.c of room beside its three devices (0.45 um at
the defaults). So column 0's devices start NW.c (0.31 um) from the slice's left edge and column 3's
end NW.c from its right edge (0.14 um from its left at the defaults), with the two between in equal
steps. The cell ties its own wells (DR-4).

In the column group (`libas/colgroup.py`) the mux stands right under the precharge row, and a
Metal2 line carries the mux's PRE_N pin up across the precharge rail to a Via1 on the precharge
row's PRE_N line, so the group's PRE_N pin drives both.
