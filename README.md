# Libas

Libas sizes and draws the read and write assist of a 6T SRAM on IHP SG13G2 at 1.2 V
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim): a lowered-wordline generator and a negative-bitline
driver, for a microcontroller team whose retention SRAM sleeps most of the time and must read
correctly right after wake. The central block is a 16x16 array with a 4:1 column mux, signed off
after extraction over the specification's corners and mismatch.

The specification is `signoff/sram16x16.limits.toml`, an equal copy of the locked one, which lives in
`../shared/lock/signoff/` beside the checkout. It is copied in with `rsync -rl --exclude pending
../shared/lock/ .`, and signoff's lock check fails while the two differ. The reference is
"Improvement of SRAM stability using read and write assist techniques" (Pullareddy, Sreenivasulu,
Veerabadra Chary).

A few terms used below. P1 is the PMOS of libas_lwl_gen that recharges the word-line rail VWL to
VDDP while REN = 0. A stretch row is a row of the specification that signoff prints but that gates
nothing (the bit cell's area, for one). Each line of `signoff/pending` is an open item: its key
names the configuration and the check or row (`sram16x16:spec:march`), or is one of the
project's own (`brief:...`), and the rest of the line is its reason.

## The two commands

    make size     # the main job on the default 16x16 array
    make test     # builds from source (views, then the blocks' reduced netlists), runs pytest and `signoff run signoff/sram16x16.toml`, prints signoff/pending

Both set up the Python environment (`.venv`, Python 3.11, from `pyproject.toml`) first. The quick
check is `make pytest`, the build and the tests without the sign-off, whose tests took 118 s under
`taskset -c 0,1` in the clean-clone CI. The whole `.ci/run` of a clean clone, which sets up and runs
`make test`, took 3067 s (51.1 min) on two cores (`taskset -c 0,1`, the rest of the machine idle;
commit 2cb8316, the design of this README). Of that, `signoff run` took 2907 s (spec 2611 s, faults
294 s), and the rw bench's 50 runs (ten corners and 40 samples) took about 3,640 s of one core (53
to 84 s a run at the corners, 59 to 107 s over the samples), the write1 bench's nine about 440 s,
the static bench's five about 880 s.

`make size` builds every view (SPICE, GDS, LEF) of the committed design, `design/sram16x16.toml`, and
prints its sizes and the size and area of each cell, the block and its trim, with the bit cell's area against its stretch row (at most 8 um2)
and whether that row is met. **The optuna sizer is not built yet**: the design file holds a hand
first cut (the generator's from `doc/studies/lwl_sizing/` and `doc/studies/lwl_access/`), and
`make size` does not search.

`make test` runs the tests, then the sign-off, then prints the sign-off's wall time, the word-line
hand equations against that run's lwl bench (each within 25 % at every corner, or `make test`
fails), and `signoff/pending`. **Only a verdict of `SIGNOFF PASS` is signed off.** The verdict is the last line
of `signoff run`, and `make test` prints it again as its own last line, under the pending list.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason.
pytest prints its listed misses (cases that fail and stay in, marked xfail) in its summary.

`make vwl` runs the lwl bench (`signoff sim` on the extracted netlists) at every corner of the
specification and prints a line per corner as it finishes: the word-line peak of the first and of the
16th access at a 10 ns cycle, the access from which the peaks stay within 5 mV of each other, VWL
with REN held at 1, and the wake time of the rail with REN = 0. It uses every core that the process may
use, one corner on each (`python -m libas vwl --jobs N` sets fewer).

Every command finds the project's root from its own files, so `python -m libas` may be run from any
folder. The tests that simulate need `PDK_ROOT` set to the folder that holds the ihp-sg13g2 kit.

## Operation

Every phase states REN. Reads run at the lowered level (REN = 1), and writes bypass it (REN = 0, the
reference's PMOS bypass on write): at the lowered level the bit cell's trip point follows the word
line down, and the extracted block did not write at sf_cold. REN changes only while every word
line is down: a read with REN = 0 runs its word line at full VDDP, a write with REN = 1 at the
lowered level, and a REN edge while a word line is up moves it.

| phase | controls |
|---|---|
| precharge | PRE_N = 0, every RSEL = 0, SEN = 0, BOOST_EN = 0, REN = 0 (P1 recharges the VWL rail to VDDP) |
| read | PRE_N = 1, REN = 1, then RSEL[r] = 1 and CSEL[c] = 1; SEN = 1 once the differential is developed; DOUT valid after SEN; RSEL falls, then REN |
| write | PRE_N = 1, WE = 1, DIN, REN = 0 (bypass: P1 holds the rail, so the word line rises to VDDP), then RSEL[r] = 1 and CSEL[c] = 1; the write driver pulls the data line low; BOOST_EN = 1 drives it below ground while the word line is up; RSEL falls, then CSEL and BOOST_EN once the word line is down |
| sleep | SLEEP = 1, every other input at 0 (REN = 0) |
| wake | SLEEP = 0 with REN = 0 and every RSEL = 0, so P1 charges the rail as VDDP rises; precharge; then a read |

The block's rows are signed off at the timing of the static, rw and write1 benches: a 10 ns cycle,
100 ps edges and RSEL[r], and so the word line, up for 4 ns. In a write, PRE_N and WE rise 0.5 ns
before RSEL, BOOST_EN rises 2 ns after RSEL, and CSEL, BOOST_EN, WE and PRE_N fall 0.5 ns after RSEL
falls. A boost fired earlier after RSEL, before the write driver has pulled the written bitline low,
is not covered by any bench. BOOST_EN must rise at the pin within 100 ps (0 to 100 %), the benches'
edge, because a slower edge gives a shallower boost: with a kit sg13g2_buf_2 on its own 1.2 V supply
in front of every control input, the write of 1 at fs_hot reached -79.4 mV and failed the NBL
undershoot limit of at most -80 mV, and with the same buffers on every input but BOOST_EN it reached
-87.9 mV, as with the benches' edges (the write1 bench's run folder of commit 33d487a, edited by
hand, deck not kept). No document gives BOOST_EN's load yet, so the driver that meets this edge is
not sized (`signoff/pending`, brief:bench:control_drive).

The REN set-up before RSEL and its hold after RSEL falls, at which the word line's peak moves by
less than 10 mV, are in doc/studies/ren_timing for each of the six corners of the lwl rows (run on the bit cell before the write trip study). The
benches keep 0.5 ns on both sides.

## Where it stands

Built: nine cells, each clean alone in drc, lvs, pex and lef of `signoff run` (`make test`). The
circuits and floorplans are described in `doc/cells/`.

| cell | what | width x height, um | against |
|---|---|---|---|
| libas_bitcell | 6T, ties on its edge; pd 0.4/0.13, pg 0.4/0.13, pu 0.15/0.19 um | 3.36 x 3.40 | stretch row at most 8 um2: 11.424 um2, missed |
| libas_lwl_gen | reference Fig. 2, k = 1, bleeder gated off, reservoir MIM 5.4 x 5.4 um | 7.78 x 7.205 | |
| libas_precharge | two PMOS and an equaliser, PRE_N | 3.36 x 2.60 | one column pitch, 3.36 |
| libas_colmux4 | NMOS write path, PMOS read path, local CSEL inverters; data-line precharge and equaliser on PRE_N | 13.44 x 4.43 | four column pitches, 13.44 |
| libas_write_drv | pulls DL or DLB to NBL per DIN when WE = 1, holds the other high; pull signals swing VDDP to NBL | 10.76 x 5.87 | four column pitches, 13.44 |
| libas_sense_amp | latch, PMOS input isolation, SEN, DOUT = SEN AND S through a NOR2 with a local SEN inverter | 7.39 x 6.08 | four column pitches, 13.44 |
| libas_nbl_drv | reference Fig. 3: Cboost (cap_cmim, 1.65 x 3.2 um) from K to NBL | 2.85 x 6.385 | its slot in the column group, 2.89 |
| libas_wl_drv | select inverter on VDDP, driver on VWL, sleep clamp | 6.535 x 3.40 | one row pitch, 3.40 |
| libas_header | PMOS VDD to VDDP, gate SLEEP, 4 fingers of 2 um | 4.49 x 3.33 | |

The block generator (`libas/block.py`) builds libas_sram16x16 and its trim libas_sram16x4 (one
data bit) from these cells: the bit-cell array with a row driver per row on its left, a column group
per data bit below it, the generator and the header in the left column, and the supply trunks
(`doc/cells/libas_sram16x16.md`). The block is 63.06 x 77.18 um (4867.0 um2, of which the 256 bit
cells take 60.1 %) and the trim 22.74 x 77.18 um. Both are clean in drc, lvs, pex and lef of
`signoff run`. The static, rw and write1 benches run on the block (below).

The lowered word line is measured by the lwl bench: libas_header, libas_lwl_gen, 16 libas_wl_drv and
one row of 16 cells, on the extracted netlists, first woken from a rail at 0 V and then accessed 16
times at a 10 ns cycle. Its project rows (in `signoff/sram16x16.toml`, with their limits derived in
`doc/studies/wl_limits/`) at the six corners, from `make vwl` (the same bench through `signoff sim`):

| row | limit | tt | fs_cold | fs_hot | sf_cold | sf_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| wl_first, word line's first peak, mV | at least 560 | 844.6 | 828.3 | 829.0 | 831.3 | 830.1 | 833.9 |
| wl_steady, its 16th peak, mV | at least 560 | 847.6 | 830.9 | 832.1 | 833.8 | 833.6 | 836.2 |
| wl_first_fs, mV | at most 1025 (fs only) | | 828.3 | 829.0 | | | |
| vwl_wake, ns | at most 5 | 0.96 | 0.91 | 1.04 | 0.75 | 0.85 | 0.99 |

The reservoir was first sized at 5.105 um against the bit cell's earlier two word-line stacks, and
then at 4.5 um when the second stack came out so that columns tile. The write trip study
(`doc/studies/write_trip`) then doubled the pass gates (and took pu_l to 0.19 um, which keeps the
cell 3.36 um wide), adding 6.6 fF to the word line, so the reservoir is now 5.4 um. The figures above
are from `signoff sim signoff/sram16x16.toml lwl --corner X` on this design with step control (the
study "CI budget", `doc/studies/ci_budget/results.txt`; `make vwl` runs the same bench); against a
forced 10 ps step the peaks sit 0.8 mV lower at tt.

Every corner is steady from the first access. With REN held at 1 the chain alone sets VWL at 725
(ss_cold) to 1042 mV (sf_hot). The planted fault `diode_stack_shorted` (a kit rsil of half a square
from VDDP to VWL, `tests/faults/`) lifts the first peak to 1205.8 and 1207.5 mV at the fs corners
and is caught by wl_first_fs (the faults check of `signoff run` in the clean-clone CI, this design).

The static bench runs on the block's reduced netlist (below) and one extracted libas_bitcell. Row
15 is read once for each of its data patterns (all 0, all 1, alternating), with every other row
holding 1, and the read level is the highest peak at WLMON. Then the corner word (row 15, CSEL3) is
written with the inverse of all 1 through the bypass (REN = 0), and the boost fires 2 ns before the
word line falls. The write level is the lowest WLMON while the word line is up, and V_NBL is the lower of BLMON and BLBMON when
WLMON falls through half its level. The three transients let ngspice's truncation-error control set
the step (at most 50 ps, trtol 1). The post script then runs the butterflies and the bitline sweep
at those levels on a deck that holds the extracted libas_bitcell alone (`libas/measure/cell_dc.py`
composes it from the run's own header and cells, with `benches/static_cell.sp`; 0.5 s a corner).
`make test` prints every figure at the five corners.

The read-SNM row (at least 120 mV) is met at all five corners (300.7 to 423.1 mV). The write-margin
row (at least 150 mV) is met at all five (375.1 to 460.6 mV). The bypassed write flips the cell
within about 0.3 ns of the word line's rise, so the boost finds it flipped and its pull-down drains
the boost, and the margin is almost all V_flip at the write level of 1067 to 1147 mV. At the
crossings of the specification's ranges (ss_cold, ff_hot and the cap_wcs copies of the fs and sf
corners, run once outside CI) read SNM is 282.7 to 428.8 mV and the write margin 299.7 to 540.6 mV.
These figures are from `signoff sim` in `doc/studies/rw` (`static.txt`, `crossings.txt`), run on
commit 92affa1, before DOUT was gated by SEN and the data lines were precharged. In the clean-clone
CI of commit d1f6275 (this design) read SNM was 300.7 to 422.5 mV and the write margin 380.2 to
495.8 mV at the five corners; `make test` prints them. At the lowered level the same design missed the write margin at every corner and
did not write at sf_cold, which is why writes now bypass it (`doc/design_review.rst`, P-5).

The rw bench (`benches/rw.sp`) reads the corner word, which holds 1 while the twelve half-selected
cells of its row hold 0, and then writes 0 into it through the bypass with the boost, at a 10 ns
cycle. It prints nbl_mv (the lowest BLMON in the write of 0), bl_diff_mv (BL - BLB 3 ns after WLMON
crosses half its peak), half_select_flips (after the read and at the end), write_fails, read_fails
(DOUT strobed at 5.9 ns), access_ns and DOUT's delay after SEN; ngspice sets its step up to 200 ps,
which stays within 2 mV and 2 ps of a forced 10 ps step at tt and fs_hot (`doc/studies/rw`,
`step.txt`). The write1 bench (`benches/write1.sp`) writes 1 into the corner word from the inverse
data, with rows 0 to 14 holding QB = 1, and prints the lowest BLBMON as its nbl_mv, with its flips
and failed writes; the project row nbl_undershoot_w1 holds it to the nbl_undershoot row's limits and
corners. In every column group a VSS track on Metal3 shields the write driver's DLB line from the
BOOST_EN track (`doc/design_review.rst`, P-8). Every row of both benches is met. The undershoot is
-97.4 to -118.3 mV in the write of 0 and -87.5 to -106.7 mV in the write of 1 (at most -80,
shallowest at fs_hot), bl_diff_mv is 671.0 to 1123.2 mV (at least 100), and no cell flips, no write
fails and no bit is misread (`doc/studies/rw`, `corners.txt` and `write1.txt`, commit 33d487a). DOUT
is gated by SEN and rises 0.13 to 0.18 ns after it. `make test` runs the 40 mismatch samples of the
rw bench at fs_hot on every commit; in the 2-core clean-clone CI of commit 8d85443 (this design, 50
ps steps) they gave no flip, no failed write and no misread bit, bl_diff_mv of at least 1062.2 mV
and nbl_mv (write of 0) from -98.9 to -94.0 mV. Two project rows, read_fails and mc_read_fails, hold
DOUT to the stored data. They came with the data-line precharge on PRE_N: before it, a data line
left low between accesses pulled down the bitline that should stay high, and up to two of the 40
samples misread a bit (`doc/design_review.rst`, P-7).

### The reduced netlist and the CI budget

The blocks are signed off on their own reduced netlists (`extracted = "$block_netlist"` and
`"$trim_netlist"` in `signoff/sram16x16.toml`). `make build` runs `python -m libas reduce` after the
views are built: it runs `signoff extract` of libas_sram16x16 and libas_sram16x4 (with those two
entries emptied, so that signoff extracts with Magic), merges every wire resistor under 5 ohm
(keeping a resistor between two named nets, so every net that a bench probes stays), keeps every
device and capacitor, and writes `build/reduced/CELL.spice`, whose first line names its generator.
`libas build` deletes those files, so a netlist can never outlive its layout, and every planted
fault whose entry simulates rebuilds them in its faulted copy. Magic's rc extraction is not
repeatable to the resistor: this session's builds gave 12,084 to 12,225 R before reduction and
10,680 to 10,742 after, with 21,367 to 21,381 C (1171.8 fF in every one).

The study "CI budget" (`doc/studies/ci_budget`, `run.py`, output `results.txt`) checks each lever:
step control against a forced 10 ps step, and the reduced block against Magic's full netlist at
tt, sf_cold and fs_hot, on every figure in mV or ns. It also measures the rates: the block's 20 ns
access at 1.55 CPU-s per ns after a 17.8 CPU-s operating point, the 16x4 trim's at 0.34 after 0.9 s,
the lwl bench's netlist at 0.09 after 0.5 s. A clean clone's `.ci/run` with an empty HOME took
282 s on 8 cores (shared with other runs) and 561 s under `taskset -c 0,1`, of which `signoff run` was 448 s
(at the commit that adds the study, before the rw bench; DR-5).

The periphery's characterisation on the extracted netlists (tests/test_periphery_char.py). `make
pytest` prints a line for each case from build/char, and those lines are the figures of record. The
table gives them for this design. Delays count from the 50 % point of the control edge.

| case | limit | tt | other corner |
|---|---|---|---|
| precharge: BL and BLB of 16 cells from 0 V to within 10 mV of VDDP | 1 ns | 0.334 ns | 0.339 ns at fs_cold |
| mux: -250 mV from DL to BL0 of 16 cells within 10 mV, NMOS path | 0.5 ns | 0.141 ns | 0.137 ns at sf_cold |
| sense amplifier: 50 mV, DL higher and DL lower, DOUT 1.5 ns after SEN | within 60 mV of the rail | 1200.0 and 0.0 mV | the same at sf_cold |
| negative bitline into 16 cells: simulated against -VDD x Cboost / (Cboost + CBL) | 25 % | -359.1 against -443.4 mV (0.810) | -360.4 against -415.7 mV (0.867) at sf_cold |
| CBL of 16 cells: reader (wiring and junctions) against a ramp's charge | 0.7 to 1.1 of the ramp's | 11.87 against 15.01 fF (0.791) | not run |
| boost hold: a write of 0 through the write driver, NBL driver and mux into 4 x 16 cells; BL0's trough and its loss 2 ns after BOOST_EN | trough under -80 mV, loss at most 10 % | -210.0 mV, 6.2 mV lost (3.0 %) | -182.3 mV, 44.2 mV lost (24.3 %) at fs_hot: a strict listed miss |

Everything else of the specification is open, above all the benches that run on the block:
`signoff/pending` lists each row with its reason, and the last line is SIGNOFF OPEN, which is not a sign-off.

## Tools the project needs

- `signoff`: the project's sign-off (the kit's KLayout DRC deck, Magic and netgen for LVS and
  extraction, ngspice benches at the specification's corners). It is on this machine's PATH and is
  not part of the project. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.
- ngspice, Magic, netgen, KLayout, and the ihp-sg13g2 kit under `$PDK_ROOT`.
- Python 3.11 with numpy, scipy, optuna, gdstk, klayout, jinja2 and pytest (installed by `make`).

`.ci/run` installs what it uses, checks that ngspice, magic, netgen, klayout and signoff are on PATH
(and fails with a message naming the one that is not), and calls `make test`.

## What is here

| path | what |
|---|---|
| `libas/tech.py` | layer numbers and the layout rules the generator draws to, each citing its section of the SG13G2 Layout Rules |
| `libas/devices.py` | a MOS transistor and the well ties: SPICE line and geometry |
| `libas/cells/` | one frozen dataclass per cell, emitting SPICE, GDS and LEF: the nine cells above |
| `libas/measure/` | the SNM calculator, the static and lwl benches' post scripts, the operating-point check of bench logs, the CBL reader (DR-7), waveform figures |
| `libas/sizing/` | the hand equations of the word-line level, C_WL and C_res from an extraction, the chain's per-corner fit, and their comparison with the lwl bench of a signoff run |
| `libas/reduce.py` | the blocks' reduced netlists: `signoff extract`'s, with the wire resistors under 5 ohm merged (`python -m libas reduce`, run by `make build`) |
| `libas/sim.py` | ngspice runs of the characterisation benches at a corner of the specification, on netlists from `signoff extract` |
| `design/sram16x16.toml` | the sizes in use (a hand first cut) |
| `benches/` | ngspice decks run by signoff on the extracted netlists: `static.sp` (SNM), `static_cell.sp` (its DC analyses on the bit cell alone, run by its post script), `lwl.sp` (the word line under access, wake and DC level), `rw.sp` (a read and a bypassed, boosted write of 0 into the corner word), `write1.sp` (a bypassed, boosted write of 1 into it); `periphery/`: Jinja2 decks of the periphery's characterisation, run by pytest |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest; inputs written here in `tests/cases/`, planted faults in `tests/faults/`; `tests/listed_misses.md` lists what the tests know they miss |
| `doc/design_review.rst` | the project's review table: each finding, its severity, its fix and what covers it |
| `doc/cells/` | each cell's circuit, ports and floorplan |
| `doc/studies/lwl_sizing/` | the schematic sweep that picked the generator's chain, with its output |
| `doc/studies/lwl_access/` | the generator under access: the reservoir's size against the rival schemes |
| `doc/studies/wl_limits/` | the derivation of the lwl rows' limits |
| `doc/studies/ren_timing/` | REN set-up and hold per corner |
| `doc/studies/write_trip/` | the bit cell's V_flip and SNM over pg_w and pu_l, which set the cell's sizes |
| `doc/studies/write_path/` | one boosted write on the extracted block: where the level goes, CBL of the written path, Cboost |
| `doc/studies/block_rate/` | the extracted block's simulation rate, lever by lever |
| `doc/studies/ci_budget/` | step control and the reduced netlist checked against their references; CPU per bench and corner; the lwl, trim and block rates; the static bench at the crossings |
| `doc/studies/rw/` | the bypassed write on the static bench, the rw bench at its corners and 40 samples, its hand checks |

Nothing under `build/` is committed: GDS, extracted netlists and waveforms are rebuilt.
