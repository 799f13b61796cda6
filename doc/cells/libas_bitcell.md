# libas_bitcell: the 6T cell

The cell is drawn under logic rules and carries its own well ties.

| port | meaning |
|---|---|
| BL, BLB | bitlines (Metal2) |
| WL | word line (Metal3) |
| VDD, VSS | array supply, ground |
| Q, QB | the stored nodes, labelled for the static bench |

## Sizes

pd 0.4/0.13 um, pg 0.4/0.13 um and pu 0.15/0.19 um (W/L), from the write trip study
(doc/studies/write_trip). The wider pass gates and the longer pull-up raise V_flip at the write level,
and pu_l = 0.19 um is the length at which the cell keeps the 3.36 um column pitch.

## Floorplan

From the bottom up: a substrate tie (ptap, VSS rail on Metal1); the word line in GatPoly joining
the two pass gates, with a contact stack up to the Metal3 word line at the left side; the NMOS row (BL,
pg, Q, pd, VSS, pd, QB, pg, BLB) on one Activ strip; a gap that holds the cross-coupling (two Metal1
tracks and two gate contacts); the PMOS row (Q, pu, VDD, pu, QB); and an NWell tie (ntap, VDD rail)
along the top edge. The devices are symmetric about the cell's vertical centre line. Mirrored
neighbours share the rails' edges.

The word-line stack is drawn once, because a second one at the right side would stand 0.11 um from
the next column's (V1.b and V2.b ask for 0.22 um). In the array the poly runs on through the cell
edge, so the right pass gate is fed from the neighbour's stack, 0.9 um away. The change lowered the
cell's extracted wiring from 3.202 to 2.947 fF and lifted the lwl bench's first peak at fs_cold
from 831.05 to 872.29 mV (`signoff sim signoff/sram16x16.toml lwl --corner fs_cold`, before and
after), because the word line of 16 cells carries less capacitance against the same reservoir. Each cell carries its own ties, because a cell without them fails LU.b and LVS
alone (DR-4), and its area figure includes them.
