# libas_sense_amp: the sense amplifier of one data bit

A latch-type sense amplifier with input isolation and a DOUT buffer, fired by SEN.

| port | meaning |
|---|---|
| DL, DLB | data lines from the column mux |
| SEN | 1: the latch regenerates |
| DOUT | data out, 1 when DL was above DLB |
| VDDP, VSS | periphery supply, ground |

## Operation

Two cross-coupled inverters hold the internal nodes S and SB (PMOS to VDDP, NMOS to the common node
tail). The tail NMOS from tail to VSS has its gate on SEN. The isolation PMOS iso_dl (DL to S) and
iso_dlb (DLB to SB) are gated by SEN, so S and SB follow the data lines while SEN = 0, and the latch
regenerates without the data lines' capacitance once SEN rises. DOUT is SB through an inverter on
VDDP: DL above DLB leaves S = 1 and SB = 0, so DOUT = 1.

The same inverter is repeated on S (dummy_p, dummy_n, output dout_dummy left open), so that S is
loaded as the buffer loads SB. Without it SB carried the buffer's gate and wiring alone, about
1.5 fF more than S, which a dynamic latch turns into offset.

## Floorplan

From the bottom up: a substrate tie (ptap, VSS rail on Metal1); the tail device turned a quarter
on the centre line (VSS below its gate, tail above, a SEN pad at each end); the NMOS row (latch_n_s,
latch_n_sb, tail between them); a gap that holds the cross-coupling on two Metal2 tracks between a
VSS and a VDDP shield; the PMOS row (iso_dl, latch_p_s, latch_p_sb, iso_dlb, VDDP between the latch
devices); the SEN line on Metal2 over the isolation gates; and an NWell tie (ntap, VDDP rail) along
the top edge. The dummy inverter stands left of the core and the DOUT buffer right of it.

The latch, its isolation and the two inverters are drawn as one half and its mirror image about the
centre line, so that S and SB see the same devices and the same wires. Only the two crossing tracks
(one a track pitch above the other) and the DOUT line to the bottom edge break the mirror. DL and DLB
leave at the top edge on Metal2 at the two sides of the core, SEN and DOUT at the bottom edge on
Metal2, and SEN runs the centre line on Metal3 from the isolation gates to the tail gate. The cell
ties its own wells (DR-4).
