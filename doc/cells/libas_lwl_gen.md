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
