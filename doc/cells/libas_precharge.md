# libas_precharge: bitline precharge and equaliser of one column

One bit-cell pitch wide (3.36 um).

| port | meaning |
|---|---|
| BL, BLB | the column's bitlines |
| PRE_N | 0: precharge and equalise |
| VDDP | periphery supply, also the devices' body |

## Operation

pre1 (sg13_lv_pmos) ties BL to VDDP, pre2 ties BLB to VDDP and the equaliser eq joins BL and BLB,
all three gated by PRE_N. `test_precharge_restores_the_bitlines` (tests/test_periphery_char.py)
times it on 16 extracted cells.

## Floorplan

From the bottom up: an NWell tie (ntap) under the VDDP rail on Metal1; the precharge row, pre1 with
its BL contact under the BL line and pre2 with its BLB contact under the BLB line, their VDDP strips
running down into the rail and their gate pads above the row; the PRE_N line on Metal1 across the
pads; and the equaliser row, centred, with its gate pad on the same line from above, joined to BL
and BLB by Metal2 stubs. BL and BLB run on Metal2 from the bottom edge to the top edge at the bit
cell's x, so that the column passes through to the mux below. The PRE_N line, the VDDP rail and the
NWell span the cell, so that neighbours abut. Two cells side by side, straight or mirrored, passed
signoff drc in a scratch run on 2026-12-23; no committed test repeats it. One NWell holds the three
PMOS and the tie (DR-4). There is no NMOS, so there is no substrate tie.

## Edges, for the block's assembler

The NWell (net VDDP) reaches the top and bottom edges (the equaliser's Activ is 0.31 um and its
pSD 0.01 um under the top one). No bit-cell edge may abut it. Facing the bit cell's ptap it needs
NW.f (0.24 um) and pSD.b (0.31 um). Facing the bit cell's NWell (net VDD) the two wells would merge
VDD and VDDP, so they must stay NW.b apart.
