# libas_colmux4: the 4:1 column mux of one data bit

The mux is four bit-cell columns wide (4 x 3.36 um) and connects one of four columns to the data
lines DL and DLB.

| port | meaning |
|---|---|
| BL0..3, BLB0..3 | bitlines of the four columns |
| CSEL0..3 | one-hot column select |
| DL, DLB | data lines to the sense amplifier and the write driver |
| VDDP, VSS | periphery supply, ground |

## Operation

Each column i has an NMOS from BL<i> to DL and one from BLB<i> to DLB, gated by CSEL<i>. These are
the write path, because an NMOS passes the negative bitline level. A PMOS pair on the same nodes,
gated by CSEL_N<i>, is the read path near VDDP. A local inverter on VDDP makes CSEL_N<i> from
CSEL<i>.

## Floorplan

One slice per column, the slice of column i over x in [3.36 i, 3.36 (i + 1)]. From the bottom up: a
substrate tie (ptap, VSS rail on Metal1); the gate pads of the NMOS mux pair, with CSEL<i> arriving
on Metal2 from the bottom edge at the BL device's pad; the NMOS row, left to right mux_n_bl (BL, DL),
inv_n (VSS, CSEL_N) and mux_n_blb (DLB, BLB); a gap that holds the CSEL poly bar (the three NMOS
gates and the inverter's gate in one poly) and the Metal1 straps joining each NMOS terminal to the
PMOS terminal above it; the PMOS row in the same order; the CSEL_N poly bar over it, joining the two
PMOS mux gates and contacted on the inverter's drain; and an NWell tie (ntap, VDDP rail) along the
top edge. The inverter's source straps cross the gate bars on Metal1 to reach the rails, which is
why both bars are poly. DL runs on Metal3 at the NMOS row's contacts and DLB on Metal3 at the PMOS
row's, both leaving at the left and right edges. BL<i> and BLB<i> enter on Metal2 at the top edge
over libas_bitcell's BL and BLB lines and jog onto the PMOS row's outer contacts.

The slices are not quite periodic. Each row of twelve devices keeps NW.c inside the NWell's ends at
the cell's edges, and a slice has less than twice NW.c of room beside its three devices (0.45 um at
the defaults). So column 0's devices start NW.c (0.31 um) from the slice's left edge and column 3's
end NW.c from its right edge (0.14 um from its left at the defaults), with the two between in equal
steps. The cell ties its own wells (DR-4).
