# libas_bitcell: the 6T cell

The cell is drawn under logic rules and carries its own well ties.

| port | meaning |
|---|---|
| BL, BLB | bitlines (Metal2) |
| WL | word line (Metal3) |
| VDD, VSS | array supply, ground |
| Q, QB | the stored nodes, labelled for the static bench |

## Floorplan

From the bottom up: a substrate tie (ptap, VSS rail on Metal1); the word line in GatPoly joining
the two pass gates, with a contact stack up to the Metal3 word line at each side; the NMOS row (BL,
pg, Q, pd, VSS, pd, QB, pg, BLB) on one Activ strip; a gap that holds the cross-coupling (two Metal1
tracks and two gate contacts); the PMOS row (Q, pu, VDD, pu, QB); and an NWell tie (ntap, VDD rail)
along the top edge. The cell is symmetric about its vertical centre line. Mirrored neighbours share
the rails' edges. Each cell carries its own ties, because a cell without them fails LU.b and LVS
alone (DR-4), and its area figure includes them.
