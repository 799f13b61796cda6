# Writes through the bypass, and the rw bench on the block

Writes now keep REN at 0, so P1 holds the rail at VDDP and the selected word line rises to full
VDDP (the reference's PMOS bypass on write). CSEL falls after RSEL, once the word line is down, so
the written cell stays on the boosted bitline until it closes. Reads still run at the lowered level.
This folder holds the runs that show what that change does on the reduced block, outside CI. Only
`corners.txt` is of this design. The other files were run on the design of commit 812b4aa, before
DOUT was gated by SEN, which the static bench does not read. CI runs the same benches on every
commit (`make test`).

| file | run |
|---|---|
| `static.txt` | the static bench at the five acceptance corners |
| `crossings.txt` | the static bench at the crossings ss_cold, ff_hot and the cap_wcs copies of the fs and sf corners |
| `corners.txt` | the rw bench at its ten corners, nominal devices |
| `corners_ungated.txt` | the same on the design before DOUT was gated by SEN |
| `mismatch_first.txt` | the rw bench at fs_hot with the 40 mismatch samples, run before `t_dout` was in the bench's may_fail |
| `hand.txt`, `hand.py` | the hand checks of nbl_mv and bl_diff_mv at tt |

Each `.txt` names its command on its first line.

## The write margin

The write margin is V_flip at the write level minus the written bitline at the far cell when the
word line falls. With the bypass the write level is 1067 to 1147 mV (the lowest WLMON after the
word line settles), and V_flip rises with it.

| corner | write level (mV) | V_flip (mV) | V_NBL (mV) | write margin (mV) |
|---|---|---|---|---|
| tt | 1098.9 | 393.0 | -7.3 | 400.4 |
| fs_cold | 1103.1 | 398.0 | -7.4 | 405.4 |
| fs_hot | 1068.6 | 453.1 | -7.5 | 460.6 |
| sf_cold | 1146.6 | 368.0 | -7.1 | 375.1 |
| sf_hot | 1120.2 | 418.3 | -7.0 | 425.3 |

The row (at least 150 mV) is met at every corner. At the crossings it is 299.7 mV at ss_cold and
up to 540.6 mV (`crossings.txt`). At the lowered level the same design gave 55.2, 30.0, 130.2,
-209.1 and 50.9 mV at these five corners, and sf_cold did not write (`doc/studies/ci_budget/results.txt`,
the commit that adds it). That write is kept as the rival, and the figures above replace it.

V_NBL is small because the cell flips within about 0.3 ns of the word line's rise, before the boost
fires. Its pull-down then drains the boost through the pass gate, so the bitline is back near
ground when the word line falls. The margin is therefore almost all V_flip.

## The rw bench

`benches/rw.sp` starts from an .ic state in which the corner word (row 15, CSEL3) holds 1 and the
twelve half-selected cells of row 15 hold 0. It reads the corner word, then writes 0 into it with
the bypass and the boost, at a 10 ns cycle.

| corner | nbl_mv | bl_diff_mv | half_select_flips | write_fails | read_fails | read level (mV) | access_ns | DOUT after SEN (ns) |
|---|---|---|---|---|---|---|---|---|
| tt | -111.2 | 1068.0 | 0 | 0 | 0 | 786.5 | 3.14 | 0.14 |
| fs_cold | -105.1 | 958.9 | 0 | 0 | 0 | 759.2 | 3.15 | 0.15 |
| fs_hot | -99.2 | 599.5 | 0 | 0 | 0 | 752.1 | 3.16 | 0.16 |
| sf_cold | -108.3 | 836.0 | 0 | 0 | 0 | 788.7 | 3.14 | 0.14 |
| sf_hot | -102.3 | 1055.0 | 0 | 0 | 0 | 781.3 | 3.14 | 0.14 |
| fs_cold_cw | -117.8 | 987.3 | 0 | 0 | 0 | 786.6 | 3.15 | 0.15 |
| fs_hot_cw | -112.2 | 630.2 | 0 | 0 | 0 | 783.5 | 3.16 | 0.16 |
| sf_cold_cw | -121.4 | 988.6 | 0 | 0 | 0 | 815.4 | 3.14 | 0.14 |
| sf_hot_cw | -116.2 | 1121.0 | 0 | 0 | 0 | 808.4 | 3.14 | 0.14 |
| ss_cold | -109.3 | 635.9 | 0 | 0 | 0 | 783.3 | 3.18 | 0.18 |

Every rw row is met at its corners (`corners.txt`). The undershoot is shallowest at fs_hot
(-99.2 mV), so the Cboost-halved fault is judged there.

DOUT is gated by SEN (`doc/cells/libas_sense_amp.md`) and rises 0.14 to 0.18 ns after it at every
corner. Before the gate (`corners_ungated.txt`, the design of commit 812b4aa) DOUT[3] rose before SEN
at eight of the ten corners, by up to 1.25 ns, and the access time was 1.75 to 3.10 ns; it is now
the 3 ns from RSEL to SEN plus the gate. Against that run, nbl_mv moved by at most 1.1 mV, the read
level by at most 2.4 mV and bl_diff_mv by at most 11.1 mV, except bl_diff_mv at fs_hot, fs_hot_cw
and ss_cold (1082.0, 1097.1 and 644.5 mV there). Those three depend on the level at which the data line of bit 3 floats before CSEL rises (P-7 in
`doc/design_review.rst`), which leakage sets and which moved between the two builds.

### 40 mismatch samples at fs_hot

These runs are of the design before DOUT was gated. Every sample shows zero half-selected flips, zero failed writes and zero failed reads. nbl_mv lies
between -101.4 and -96.4 mV, and the smallest bl_diff_mv is 488.8 mV (read from each sample's
run.log). In 13 samples signoff gave no value for the rows, because DOUT[3] was already high at the
start of the run and the measure of its rise found nothing (high at the 5.9 ns strobe with no rise
before it). In the operating point every CSEL and WE is low, and no device of the column periphery
drives DL and DLB then, so their level and the latch's are set by leakage. In those samples SB
starts low. Sample 4, run again with DOUT[3] saved, shows DOUT[3] at 1.199 V from 0 ns. `t_dout` is now in the bench's may_fail, so such a sample is judged on its
counts, and the figure that needs the rise is left out.

Because DOUT can sit high before the read, a read of a stored 1 that never resolved would still be
strobed as correct. DOUT is now gated by SEN, so it starts at 0 in every sample and a stored 1 must
be resolved by the latch to read right. The mismatch run of the gated design is the one that CI
makes (`make test`).

The same 40 samples in the clean-clone CI of the commit that adds this folder gave different draws.
Magic's extraction is not repeatable to the device (DR-24), so a seed lands on other devices in
another build. There 5 samples had DOUT[3] high from the start, nbl_mv was -101.4 to -96.3 mV, the
smallest bl_diff_mv 437.3 mV, no cell flipped and no write failed, but sample 22 misread bit 0
(DOUT[0] at 0.3 mV at the strobe). The data line DL of bit 0 started at 0.23 V, and after CSEL
rose it stayed between 0.46 and 0.66 V, on the side that should stay high, while DLB fell to ground
from 1.2 V. At SEN's rise DL was at 0.53 V and DLB at 0.07 V. The isolation PMOS pass neither
level below about their threshold, so the latch most likely started from two nearly equal low levels
and resolved the wrong way (S and SB were not saved in the rerun). Run again with CSEL[3] raised during
the precharge, which charges the data lines through the selected column, sample 22 read every bit
right (`doc/design_review.rst`, P-7).

## Hand checks at tt

`hand.py` reads CBL of the written path and C_read from the extraction, Cboost from the block's
cap_cmim card, and I_read from an operating point of the extracted bit cell at the bench's read
level (`hand.txt`).

| figure | hand | rw bench | ratio |
|---|---|---|---|
| nbl_mv, -VDD Cboost / (Cboost + CBL) | -188.3 mV | -111.3 mV | 1.69 |
| bl_diff_mv, I_read x 3 ns / C_read | 2808.7 mV | 1060.9 mV | 2.65 |

Neither lies within 25 %, and both for a known reason. The hand equation for the boost holds for the
write path alone (-198 mV by hand against -185 mV simulated without a word line, in
doc/studies/write_path). In the block the cell has flipped before the boost fires, and its
pull-down and pass gate feed current from ground into the negative bitline. The read current
(24.6 uA into 26.3 fF) would take the bitline through the whole supply in 1.28 ns, so by 3 ns the
falling bitline has stopped near ground, and the differential is bounded by the high bitline. The
two comparisons are open in `signoff/pending` (`brief:study:hand_equations`).
