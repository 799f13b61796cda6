# libas_wl_drv: the row periphery of one word line

| port | meaning |
|---|---|
| RSEL | 1: the row is selected |
| SLEEP | 1: the word line is clamped to VSS |
| WL | the word line |
| VWL | the lowered rail from libas_lwl_gen |
| VDDP, VSS | periphery supply, ground |

## Operation

A select inverter on VDDP (sel_p, sel_n, input RSEL, output SEL_N) drives the word-line driver, an
inverter on the lowered rail VWL (drv_p from VWL, drv_n to VSS, input SEL_N, output WL), so RSEL = 1
lifts WL to VWL. The sleep clamp (NMOS, gate SLEEP) holds WL at VSS in sleep, when VDDP is cut by
the header and SEL_N can no longer be trusted.

drv_p's source is VWL but its body is the NWell at VDDP. VWL never exceeds VDDP, so the junction
never forward-biases, and LVS compares all four terminals. Note that the body effect raises drv_p's
threshold as VWL sags below VDDP; Libas architecture, section 2a (the word line under access), measures what
that does to an access.

## Floorplan

From the bottom up: a substrate tie (ptap, VSS on Metal1), the SEL_N line on Metal1, and one row of
single-finger devices, left to right sel_n, sel_p, drv_p, drv_n and clamp. Their terminals are VSS,
sel_n, SEL_N, sel_p, VDDP, then VWL, drv_p, WL, drv_n, VSS, clamp, WL, so that neighbours on the
same net join by a short Metal1 bridge. sel_p and drv_p share one NWell with its tie (ntap, VDDP)
above them. RSEL enters at the left edge on Metal1, above the row, into the top gate pads of the
select pair, and SEL_N runs under the row into the bottom gate pads of the driver pair. SLEEP, VDDP,
VWL and VSS run the full row pitch on Metal2, so a column of cells joins them by abutment. WL leaves
at the right edge on Metal3, on the bit cell's word-line track. The cell ties its own wells (DR-4).
