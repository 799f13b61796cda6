# libas_sense_amp: the sense amplifier of one data bit

A latch-type sense amplifier with input isolation, fired by SEN, and an output gate that holds DOUT
at 0 until SEN rises.

| port | meaning |
|---|---|
| DL, DLB | data lines from the column mux |
| SEN | 1: the latch regenerates and drives DOUT |
| DOUT | data out: 0 while SEN = 0, then 1 when DL was above DLB |
| VDDP, VSS | periphery supply, ground |

## Operation

Two cross-coupled inverters hold the internal nodes S and SB (PMOS to VDDP, NMOS to the common node
tail). The tail NMOS from tail to VSS has its gate on SEN. The isolation PMOS iso_dl (DL to S) and
iso_dlb (DLB to SB) are gated by SEN, so S and SB follow the data lines while SEN = 0, and the latch
regenerates without the data lines' capacitance once SEN rises.

DOUT is SEN AND S, drawn as NOR(SB, sen_n), where sen_n is SEN inverted by a local inverter
(sen_inv_p, sen_inv_n). The pull-up is buf_p (gate SB) in series with en_p (gate sen_n) to VDDP, and
the pull-down is buf_n (gate SB) in parallel with en_n (gate sen_n) to VSS. While SEN = 0, en_n
holds DOUT at 0 and en_p is off, so DOUT does not move however far a falling data line takes SB
through its isolation device. Once SEN = 1, DOUT is SB inverted: DL above DLB leaves S = 1 and
SB = 0, so DOUT = 1. DOUT returns to 0 when SEN falls.

The same gate is repeated on S (dummy_p, dummy_en_p, dummy_n, dummy_en_n, with its own inverter
dummy_sen_inv_p and dummy_sen_inv_n), its output dout_dummy left open. S then carries the load that
the output gate puts on SB, including the gate's Miller charge. Without it, SB would carry the
output gate's input and wiring alone, and a dynamic latch turns that difference into offset.

On the extracted block, the rw bench (`signoff sim signoff/sram16x16.toml rw --corner
tt,fs_hot,sf_hot --samples 0`, outside CI, on the design of commit ccd295b, before the data lines
were precharged) gave the figures below; `doc/studies/rw/corners.txt` has this design's at ten
corners, 0.13 to 0.18 ns after SEN. Each time is taken at the first rise
through half of VDDP.

| corner | DOUT[3] after SEN, ns | DOUT[3] after RSEL (access), ns | read fails |
|---|---|---|---|
| tt | 0.138 | 3.138 | 0 |
| fs_hot | 0.159 | 3.159 | 0 |
| sf_hot | 0.135 | 3.135 | 0 |

## Floorplan

From the bottom up: a substrate tie (ptap, VSS rail on Metal1); the tail device turned a quarter
on the centre line (VSS below its gate, tail above, a SEN pad at each end), with the SEN inverters'
NMOS turned the same way on its gate line at both sides; the NMOS row (latch_n_s, latch_n_sb, tail
between them); a gap that holds the cross-coupling on two Metal2 tracks between a VSS and a VDDP
shield; the PMOS row (iso_dl, latch_p_s, latch_p_sb, iso_dlb, VDDP between the latch devices); the
SEN line on Metal2 over the isolation gates; the SEN inverters' PMOS over the isolation devices; and
an NWell tie (ntap, VDDP rail) along the top edge.

The output gate stands right of the core and the dummy left of it, each in one column: en_p over
buf_p in the NWell, and buf_n over en_n below it, with buf_p and buf_n on one gate line. The SEN
inverters' PMOS share the isolation devices' gate lines and pads, and their NMOS take their gates
from the tail's GatPoly, which runs on past its pads. sen_n runs on Metal1 from the inverter's PMOS
to en_p's pad, and on Metal2 a track pitch outside DLB down to en_n's pad and the inverter's NMOS.
The cell is no taller than libas_nbl_drv beside it, so the NBL driver still sets the height of that
row of the column group.

The latch, its isolation and the two output gates are drawn as one half and its mirror image about
the centre line, so that S and SB see the same devices and the same wires. Only the two crossing
tracks (one a track pitch above the other) and the DOUT line to the bottom edge break the mirror. DL
and DLB leave at the top edge on Metal2 at the two sides of the core, SEN and DOUT at the bottom
edge on Metal2, and SEN runs the centre line on Metal3 from the isolation gates to the tail gate.
The cell ties its own wells (DR-4).
