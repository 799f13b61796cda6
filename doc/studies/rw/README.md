# Writes through the bypass, and the rw bench on the block

Writes now keep REN at 0, so P1 holds the rail at VDDP and the selected word line rises to full
VDDP (the reference's PMOS bypass on write). CSEL falls after RSEL, once the word line is down, so
the written cell stays on the boosted bitline until it closes. Reads still run at the lowered level.
This folder holds the runs that show what that change does on the reduced block, outside CI. Only
`corners.txt`, `write1.txt`, `crossings_rw.txt`, `step.txt` and `step_static.txt` are of this
design. The other files were run on the design of commit
812b4aa, before DOUT was gated by SEN, before the data lines were precharged and before the column
groups shielded DLB from BOOST_EN. CI runs the same benches on every commit (`make test`).

| file | run |
|---|---|
| `static.txt` | the static bench at the five acceptance corners |
| `crossings.txt` | the static bench at the crossings ss_cold, ff_hot and the cap_wcs copies of the fs and sf corners |
| `corners.txt` | the rw bench at its ten corners, nominal devices |
| `write1.txt` | the write1 bench at its nine corners, nominal devices |
| `crossings_rw.txt` | the write1 bench at ss_cold and ff_hot, and the rw bench at ff_hot |
| `step.txt`, `step.py` | the rw and write1 benches at three step controls |
| `step_static.txt` | the static bench at 50 and 200 ps on one build |
| `corners_ungated.txt` | the same on the design before DOUT was gated by SEN and the data lines were precharged |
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

## The rw and write1 benches

`benches/rw.sp` starts from an .ic state in which the corner word (row 15, CSEL3) holds 1, the
twelve half-selected cells of row 15 hold 0 and rows 0 to 14 hold 1. It reads the corner word, then
writes 0 into it with the bypass and the boost, at a 10 ns cycle; its nbl_mv is BL's trough.
`benches/write1.sp` starts from the inverse data (rows 0 to 14 hold QB = 1, the data that leaks
most into a boosted BLB) and writes 1 into the corner word with the same timing; its nbl_mv is
BLB's trough, which the project row nbl_undershoot_w1 holds to the nbl_undershoot row's limits.

| corner | nbl_mv, write of 0 | nbl_mv, write of 1 | bl_diff_mv | half_select_flips | write_fails | read_fails | read level (mV) | access_ns | DOUT after SEN (ns) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -108.2 | -98.2 | 1055.7 | 0 | 0 | 0 | 787.6 | 3.14 | 0.14 |
| fs_cold | -102.3 | -91.9 | 989.0 | 0 | 0 | 0 | 762.2 | 3.15 | 0.15 |
| fs_hot | -97.4 | -87.5 | 1105.4 | 0 | 0 | 0 | 756.9 | 3.15 | 0.15 |
| sf_cold | -104.5 | -94.1 | 803.5 | 0 | 0 | 0 | 790.1 | 3.14 | 0.14 |
| sf_hot | -99.5 | -90.1 | 1028.0 | 0 | 0 | 0 | 782.6 | 3.13 | 0.13 |
| fs_cold_cw | -114.4 | -104.5 | 1040.0 | 0 | 0 | 0 | 789.5 | 3.15 | 0.15 |
| fs_hot_cw | -109.0 | -99.6 | 1123.2 | 0 | 0 | 0 | 785.8 | 3.15 | 0.15 |
| sf_cold_cw | -118.3 | -106.7 | 955.8 | 0 | 0 | 0 | 816.6 | 3.14 | 0.14 |
| sf_hot_cw | -111.5 | -101.6 | 1103.6 | 0 | 0 | 0 | 809.6 | 3.13 | 0.13 |
| ss_cold | -106.0 | | 671.0 | 0 | 0 | 0 | 786.4 | 3.18 | 0.18 |

Every row of both benches is met at its corners (`corners.txt` and `write1.txt`, commit 33d487a);
the flips and failed writes of the write of 1 are zero as well. At the crossings, run once outside
CI (`crossings_rw.txt`), the write of 1 reaches -95.4 mV at ss_cold and -97.5 mV at ff_hot, and the
rw bench at ff_hot gives -106.4 mV in the write of 0 and bl_diff_mv 1185.1 mV, with no flip, no
failed write and no misread bit. The
write of 1 is 9.4 to 11.6 mV shallower than the write of 0 at every corner, and the shallowest of
all is the write of 1 at fs_hot (-87.5 mV). In the write of 1 the data line DL, held at VDDP by the
write driver, lies beside the driver's NBL line (3.2 fF in the extraction) and loads the boost; in
the write of 0 that line is DL itself. The Cboost-halved fault is judged on the rw bench's write of
0 at fs_hot. Each rw run took 68 to 95 s and each write1 run 43 to 58 s, wall time with seven runs
at once on seven cores.

DOUT rises 0.13 to 0.18 ns after SEN at every corner. Before the gate (`corners_ungated.txt`, the
design of commit 812b4aa) DOUT[3] rose before SEN at eight of the ten corners, by up to 1.25 ns,
and the access time was 1.75 to 3.10 ns; it is now the 3 ns from RSEL to SEN plus the gate. Against
that run, nbl_mv of the write of 0 is 2.1 to 5.1 mV shallower (the data-line precharge devices'
junctions add to CBL, and builds differ by about 1 mV, DR-24), and
bl_diff_mv differs most at fs_hot, fs_hot_cw and ss_cold (1082.0, 1097.1 and 644.5 mV there).
Those three depended on the level at which the data line of bit 3 floated before CSEL rose, which
leakage set and which moved between builds (599.5 mV at fs_hot in one build of the gated design
without the data-line precharge, commit ccd295b). With the data lines precharged they no longer do.

### Step control

The rw bench lets ngspice's truncation-error control set the step up to 200 ps (trtol 1); the
static and write1 benches, and the rw runs in `corners.txt`, take up to 50 ps. In `step.txt` the
same run folders of commit 33d487a (`corners.txt` and `write1.txt`) were run again by hand at 200
ps, and at tt and fs_hot with a forced 10 ps step and the default trtol. Against the forced step
every rw figure at 200 ps stays within 1.91 mV and 2 ps (wl_read_mv +1.90 mV at tt, nbl_mv -0.54 mV);
against 50 ps, nbl_mv moves by -1.90 to +0.84 mV, bl_diff_mv by at most 0.68 mV and wl_read_mv by
-0.17 to +2.26 mV over the ten corners, and no count changes. The study "CI budget" holds a step
control that stays within 2 mV and 10 ps of the forced step. At 200 ps an rw run took 58 to 81 s of
wall time, six at once beside a 2-core CI, against 68 to 95 s at 50 ps seven at once. The write1
bench gains nothing from it (its 8 ns are mostly the write, and its operating point is most of its
time), and its nbl_mv at 200 ps lay 1.62 mV from the forced step at fs_hot, so it keeps 50 ps. The static
bench keeps 50 ps too: at 200 ps on the same build (`step_static.txt`) its write level, the lowest
WLMON in a window, rose by 15.8 to 27.6 mV and the write margin by 20.0 to 30.0 mV at the five
corners, while the read levels moved by at most 2.26 mV and read SNM by at most 0.91 mV.

### 40 mismatch samples at fs_hot

nbl_mv here is the rw bench's, BL's trough in the write of 0; the write1 bench runs no samples.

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
be resolved by the latch to read right. In the clean-clone CI of commit ccd295b (gated, data lines
still floating) two of the 40 samples misread a bit.

With the data lines precharged on PRE_N (this design's sources, in a build of their own, `signoff
sim signoff/sram16x16.toml rw --corner fs_hot` outside CI) every one of the 40 samples read every
bit right, sample 22 included, with no flip and no failed write. The least bl_diff_mv was 1057.4 mV
and nbl_mv lay between -100.1 and -93.5 mV. CI runs the same samples on every commit, and the
project rows read_fails and mc_read_fails now gate DOUT. In the clean-clone CI of commit d1f6275
(another build, so other draws) the 40 samples again gave no flip, no failed write and no misread
bit; the worst sample had bl_diff_mv 1057.5 mV, and nbl_mv lay between -99.4 and -92.3 mV.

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
| nbl_mv (write of 0), -VDD Cboost / (Cboost + CBL) | -188.3 mV | -111.3 mV | 1.69 |
| bl_diff_mv, I_read x 3 ns / C_read | 2808.7 mV | 1060.9 mV | 2.65 |

Neither lies within 25 %, and both for a known reason. The hand equation for the boost holds for the
write path alone (-198 mV by hand against -185 mV simulated without a word line, in
doc/studies/write_path). In the block the cell has flipped before the boost fires, and its
pull-down and pass gate feed current from ground into the negative bitline. The read current
(24.6 uA into 26.3 fF) would take the bitline through the whole supply in 1.28 ns, so by 3 ns the
falling bitline has stopped near ground, and the differential is bounded by the high bitline. The
two comparisons are open in `signoff/pending` (`brief:study:hand_equations`).
