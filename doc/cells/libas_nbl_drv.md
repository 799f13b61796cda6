# libas_nbl_drv

The cell is the transient negative-bitline driver of Fig. 3 in "Improvement of SRAM stability using
read and write assist techniques" (section 3.3). A MIM capacitor, Cboost (cap_cmim), is placed between
node K and NBL. An inverter on VDDP drives K from BOOST_EN, and an NMOS switch from NBL to VSS, with
its gate on K, holds NBL at VSS while the boost is off. In the block, NBL is the low rail of the write
driver, so the written bitline is pulled down to NBL through the write driver and the column mux.

The MIM's bottom plate (Metal5) is on K and its top plate on NBL. The bottom plate has the larger
parasitic to the substrate, and K is driven, so that parasitic costs only drive current and never
boost. The SPICE card lists the top plate first, as the kit's cap_cmim and Magic's extraction do.

## Operation

While BOOST_EN is low, K sits at VDDP and the switch is on. NBL is held at VSS, and the write driver
discharges the bitline through the switch. When BOOST_EN rises, K falls to VSS and Cboost couples
NBL below ground. The switch turns off as K falls, because K is its gate. To first order the trough
is

    V_NBL = -VDDP x Cboost / (Cboost + CBL)

where CBL is everything else on NBL (bitline, data line and the junctions of the switch and the
write driver). When BOOST_EN falls, K returns to VDDP, NBL is coupled back to about VSS and the
switch holds it there again.

## Ports

The SPICE order is BOOST_EN NBL K VDDP VSS.

| port | direction | pin | function |
|---|---|---|---|
| BOOST_EN | input | Metal1, left edge | 1 fires the boost |
| NBL | inout | Metal3 at the bottom edge, TopMetal1 over the MIM | boosted node, low rail of the write driver |
| K | output | Metal2, bottom edge | driven plate of Cboost |
| VDDP | supply | Metal1 rail, top | periphery supply |
| VSS | ground | Metal1 rail, bottom | ground and substrate tie |

## Sizes

The design fields are cboost_w and cboost_l (the MIM), inv_p_w and inv_n_w (the K inverter),
switch_w, and one length l for the three transistors. The values in use are in
design/sram16x16.toml. The MIM must be at least 1.14 um on a side (MIM.a) and 1.30 um2 in area
(MIM.f), and its Metal5 plate must fit in four column pitches (13.44 um). In the block the cell sits
in the last 3.2 um of its column group, next to the following group's sense amplifier, and there it
may be at most 2.89 um wide (pSD.b), which limits cboost_w to 1.69 um. A larger Cboost therefore
grows in cboost_l.

## The switch bleeds the boost

During the boost K rests at VSS and NBL is the switch's source, so the switch sees Vgs = -V(NBL),
about +0.25 V, and pulls NBL back towards VSS. The droop is larger at mos_fs 120 C than at tt. A scratch
transient of the schematic (not kept in the repository), with the cell driving 13 fF of lumped
bitline and BOOST_EN rising at 1 ns in 50 ps, gave these levels:

| corner | trough of NBL, mV | NBL 2 ns after BOOST_EN rises, mV |
|---|---|---|
| mos_fs, cap_bcs, 120 C | -257.8 | -219.7 |
| mos_tt, cap_typ, 27 C | -283.0 | -276.7 |

With the switch's gate tied to NBL, so that it never conducts, the same deck at mos_fs 120 C gave
-248.8 mV at the trough and -248.4 mV 2 ns later. That is about what a gate that follows NBL could
reach.

## Why the gate does not follow NBL yet

We tried the obvious fix in the same scratch deck. A second inverter (PMOS from VDDP, NMOS with its
source on NBL and its body on VSS, both 0.15 um) drives the switch's gate from BOOST_EN, so the gate
sits at NBL during the boost. At mos_fs 120 C the trough became -131.5 mV (-158.7 mV at mos_tt 27 C),
and it stayed flat from then on. Two things go wrong:

- The switch's gate charge is discharged into NBL through the new NMOS. Once the gate equals NBL,
  the switch is a diode-connected NMOS below threshold and cannot remove that charge, so NBL enters
  the boost above VSS (+69 mV with K delayed by 300 ps, as below).
- The new NMOS's gate capacitance couples the rising BOOST_EN into NBL, against Cboost.

A wider NMOS makes both worse (-108.1 mV at 0.5 um, -54.6 mV at 1 um, and NBL never went below VSS at
2 um). Feeding the K inverter from an ideally delayed copy of BOOST_EN, 20 to 300 ps late, gave
troughs between -171.6 and -178.3 mV. A gate that follows NBL therefore needs its charge taken to VSS
before NBL is released, and a plain inverter does not do that.

## Layout

The cell is 2.85 x 6.385 um at the design's sizes. The substrate tie (ptap, VSS rail on Metal1) runs
along the bottom edge. Above it is the NMOS row, inv_n and then the switch, with their gate pads on
top. inv_p sits straight above inv_n with its gate pad below, merged with inv_n's into one BOOST_EN
pad that a Metal1 line takes to the left edge. The NWell tie (ntap, VDDP rail) is above inv_p. The
cell ties its own wells, so it passes DRC (LU.a, LU.b) and LVS on its own.

The MIM covers all of this. Its Metal5 plate starts at the bottom edge, where K climbs from Metal2
through Via2 to Via4 into the plate's lower-left corner. K runs on Metal2 over the left contact
columns of inv_n and inv_p and branches to the switch's gate pad. NBL leaves the switch's drain on
Metal3 and runs up under the plate to a Metal5 island above it, where TopVia1 takes it to
TopMetal1. One TopMetal1 rectangle covers both the MIM and the island.
