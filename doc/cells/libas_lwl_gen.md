# libas_lwl_gen: the lowered-wordline generator

The generator is the reference's Fig. 2 ("Improvement of SRAM stability using read and write assist
techniques", section 3.1) with one diode in the stack (k = 1). It feeds the lowered rail VWL from
which every word-line driver lifts its word line.

| port | meaning |
|---|---|
| VDDP | periphery supply (after the header) |
| VSS | ground |
| REN | 0: P1 bypasses VDDP to VWL; 1: the N path sets the level |
| VWL | the lowered word-line rail |

## Operation

With REN = 0 the PMOS P1 ties VWL to VDDP. With REN = 1, N1 passes VDDP less one threshold to the
node a0, the diode-connected NMOS drops it by one more (diode i from a(i-1) to a(i)), and N2 passes
a(k) to VWL. A bleeder from VWL to VSS sets the DC level, because without it the follower creeps up
towards VDDP - V_T at leakage current.

The bleeder's gate is on VSS, so it bleeds only its off current. The level is then set by the ratio
of that current to the followers' subthreshold current. It lands lowest at mos_fs, where read
stability is worst, and near VDDP at mos_sf, where the read current is least. A bleeder gated by REN
draws microamperes even at 0.15/32 um and puts both threshold drops in strong inversion: VWL is
then 0.29 V at sf_cold, where the cell reads under 0.01 uA (doc/studies/lwl_sizing, whose README
names the run).

The price is settling. After REN rises from the bypass only the bleeder's off current pulls VWL
down, so REN = 0 must never precede an access without the measured settling time (`make vwl` prints
it per corner). The plan's second scheme (a reservoir recharged through P1 while every word line is
down) replaces this cell's sizing; until then the cell is drawn as described here.

The reservoir for that scheme is already drawn: C_res is a cap_cmim of cres_w x cres_l from VWL (top
plate) to VSS (bottom plate). An access with REN = 1 then lands near VDDP x C_res / (C_res + C_WL),
where C_res also counts the rail's own wiring and junctions. The design file holds a working size of
3.0 x 3.0 um (about 14 fF at cap_typ by the kit's area and perimeter terms) until the sizing study
sets it for the 850 mV access level.

## Floorplan

From the bottom up: a substrate tie (ptap, VSS rail on Metal1) along the bottom edge, then the REN
line on Metal1, entering at the left edge, which the bottom gate pads of P1, N1 and N2 join. One row
of single-finger devices follows, left to right P1, N1, diode 1 to k, N2 and the bleeder. Their
terminals form one chain (VWL, P1, VDDP, N1, a0, diode 1, a1 ... ak, N2, VWL, bleeder, VSS), so
that each pair of neighbours joins by a short Metal1 bridge. The diodes' gate pads sit above the
row, each tied to its own drain. The bleeder's gate pad sits below the row, beyond the end of the
REN line, strapped down to the VSS rail. P1 stands in an NWell that also holds the NWell tie (ntap,
VDDP rail) above it. VWL leaves the N2-bleeder bridge on Metal2, up to the top edge and across to
P1's drain. The cell ties its own wells (DR-4), so it passes DRC (LU.a, LU.b) and LVS alone.

The reservoir lies over the row. Its Metal5 bottom plate is flush with the row's right edge and
starts just above the substrate tie, where VSS climbs from the bleeder's gate strap through Via1 to
Via4 into it. The MIM sits 0.81 um above that stack's Via4 (the spacing that Magic's IHP deck asks
for), so the cell is cres_l + 1.805 um tall once that passes the row's 2.84 um (7.54 x 4.805 um at
3.0 x 3.0 um). VWL reaches the top plate at a Metal5 island left of the plate. The island stands on
VWL's Metal2 line (Via2 to Via4) and carries the TopVia1 to one TopMetal1 rectangle that covers the
MIM and the island, and VWL's TopMetal1 is part of its LEF pin. The plate always leaves 1.18 um on
its left for the island and its TopMetal1, so a plate close to the row's width widens the cell
(10.38 um at cres_w = 8 um). The MIM, TopVia1 array, island and TopMetal1 are drawn by libas/mim.py,
which libas_nbl_drv uses too.
