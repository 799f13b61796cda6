# libas_lwl_gen: the lowered-wordline generator

The generator is the reference's Fig. 2 ("Improvement of SRAM stability using read and write assist
techniques", section 3.1) with one diode in the stack (k = 1). It feeds the lowered rail VWL from
which every word-line driver lifts its word line.

| port | meaning |
|---|---|
| VDDP | periphery supply (after the header) |
| VSS | ground |
| REN | 0: P1 recharges VWL to VDDP, and holds it there through a write (bypass); 1: P1 off, the N path on |
| VWL | the lowered word-line rail |

## Operation

The level that an access sees is set by charge sharing. While every word line is down, REN = 0 and
P1 recharges the rail to VDDP. REN rises before the word line does, so P1 is off when the selected
driver lifts its word line from the rail. The rail and the word line then share their charge and
land at

    V_WL = VDDP x C_res / (C_res + C_WL)

where C_res is the reservoir MIM (cres_w x cres_l, VWL on the top plate, VSS on the bottom) plus the
rail's wiring and the junctions of the generator and the 16 drivers, and C_WL is the word line's
wiring and its 32 pass gates. On the extracted cells of the first tiling bit cell C_WL was about
29 fF and the rail's own share about 32 fF, and a 4.5 um square MIM gave 852 mV at tt. The write trip
study's cell (pass gates at 0.4 um) adds about 6.6 fF, so the MIM is now 5.4 um square, which gives
845 mV at tt and 829 to 834 mV at the fs, sf and ss corners at cap_bcs (`make vwl`). On the block the
same access lands 40 to 75 mV lower (doc/design_review.rst, P-3). Every access starts from the same
state, so the first and the 16th access differ by a few millivolts only, and the rail is back at
VDDP within 0.84 ns of SLEEP falling at every corner.

The N path (N1, the k diodes and N2, gates on REN except the diodes') stays on during the access, as
in the reference's Fig. 2. It sets the level only when REN is held at 1 for long: then the rail sits
at the chain's DC level, set by the bleeder's off current (its gate is on VSS) against the
followers' subthreshold current, 742 to 1042 mV over the corners. That is the level a word line held
up for microseconds would reach. A bleeder gated by REN was rejected in the first cut because its
microamperes put both drops in strong inversion (doc/studies/lwl_sizing).

A write keeps REN at 0, so P1 holds the rail at VDDP and the selected word line rises to full
VDDP. This is the reference's PMOS bypass on write. At the lowered level the bit cell's trip point
follows the word line down, and the extracted block did not write the corner word at sf_cold
(doc/design_review.rst, P-5).

REN must change only while every word line is down. At every corner REN may rise up to 100 ps after
RSEL and fall as soon as RSEL falls without moving the word line by 10 mV (doc/studies/ren_timing).
The benches keep 0.5 ns on both sides.

The sizing and the rival schemes (the chain alone, a reservoir with REN held at 1, other chain
sizes and k = 0) are in doc/studies/lwl_access.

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
for), so the cell is cres_l + 1.805 um tall once that passes the row's 2.84 um (7.78 x 7.205 um at
5.4 x 5.4 um). VWL reaches the top plate at a Metal5 island left of the plate. The island stands on
VWL's Metal2 line (Via2 to Via4) and carries the TopVia1 to one TopMetal1 rectangle that covers the
MIM and the island, and VWL's TopMetal1 is part of its LEF pin. The plate always leaves 1.18 um on
its left for the island and its TopMetal1, so a plate close to the row's width widens the cell
(10.38 um at cres_w = 8 um). The MIM, TopVia1 array, island and TopMetal1 are drawn by libas/mim.py,
which libas_nbl_drv uses too.
