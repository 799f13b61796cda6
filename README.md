# Libas

Libas sizes and draws the read and write assist of a 6T SRAM on IHP SG13G2 at 1.2 V
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim): a lowered-wordline generator and a negative-bitline
driver, for a microcontroller team whose retention SRAM sleeps most of the time and must read
correctly right after wake. The central block is a 16x16 array with a 4:1 column mux, signed off
after extraction over the specification's corners and mismatch.

The specification is `signoff/sram16x16.limits.toml`, an equal copy of the locked one. The reference
is "Improvement of SRAM stability using read and write assist techniques" (Pullareddy,
Sreenivasulu, Veerabadra Chary).

## The two commands

    make size     # the main job on the default 16x16 array
    make test     # builds from source, runs pytest and `signoff run signoff/sram16x16.toml`, prints signoff/pending

Both set up the Python environment (`.venv`, Python 3.11, from `pyproject.toml`) first.

`make size` builds every view (SPICE, GDS, LEF) of the committed design, `design/sram16x16.toml`, and
prints its sizes and cell areas, with the bit cell's area against its stretch row (at most 8 um2)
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
with REN held at 1, and the wake time of the rail with REN = 0. It runs as many corners at once as
the process may use cores (`python -m libas vwl --jobs N`).

Every command finds the project's root from its own files, so `python -m libas` may be run from any
folder. The tests that simulate need `PDK_ROOT` set to the folder that holds the ihp-sg13g2 kit.

## Operation

Every phase states REN. REN changes only while every word line is down: an access with REN = 0
runs its word line at full VDDP, and a REN edge while a word line is up moves it.

| phase | controls |
|---|---|
| precharge | PRE_N = 0, every RSEL = 0, SEN = 0, BOOST_EN = 0, REN = 0 (P1 recharges the VWL rail to VDDP) |
| read | PRE_N = 1, REN = 1, then RSEL[r] = 1 and CSEL[c] = 1; SEN = 1 once the differential is developed; DOUT valid after SEN; RSEL falls, then REN |
| write | PRE_N = 1, WE = 1, DIN, REN = 1, then RSEL[r] = 1 and CSEL[c] = 1; the write driver pulls the data line low; BOOST_EN = 1 drives it below ground while the word line is up; RSEL falls, then BOOST_EN and REN |
| sleep | SLEEP = 1, every other input at 0 (REN = 0) |
| wake | SLEEP = 0 with REN = 0 and every RSEL = 0, so P1 charges the rail as VDDP rises; precharge; then a read |

The REN set-up before RSEL and its hold after RSEL falls, at which the word line's peak moves by
less than 10 mV, are in doc/studies/ren_timing for each of the six corners of the lwl rows. The
benches keep 0.5 ns on both sides.

## Where it stands

Built: nine cells, each clean alone in drc, lvs, pex and lef of `signoff run` (`make test`). The
circuits and floorplans are described in `doc/cells/`.

| cell | what | width x height, um | against |
|---|---|---|---|
| libas_bitcell | 6T, ties on its edge | 3.36 x 3.40 | stretch row at most 8 um2: 11.424 um2, missed |
| libas_lwl_gen | reference Fig. 2, k = 1, bleeder gated off, reservoir MIM 4.5 x 4.5 um | 7.54 x 6.305 | |
| libas_precharge | two PMOS and an equaliser, PRE_N | 3.36 x 2.60 | one column pitch, 3.36 |
| libas_colmux4 | NMOS write path, PMOS read path, local CSEL inverters | 13.44 x 3.63 | four column pitches, 13.44 |
| libas_write_drv | pulls DL or DLB to NBL per DIN when WE = 1, holds the other high; pull signals swing VDDP to NBL | 10.76 x 5.87 | four column pitches, 13.44 |
| libas_sense_amp | latch, PMOS input isolation, SEN, buffered DOUT | 7.39 x 4.84 | four column pitches, 13.44 |
| libas_nbl_drv | reference Fig. 3: Cboost (cap_cmim, 1.65 x 3.2 um) from K to NBL | 2.85 x 6.385 | its slot in the column group, 2.89 |
| libas_wl_drv | select inverter on VDDP, driver on VWL, sleep clamp | 6.535 x 3.40 | one row pitch, 3.40 |
| libas_header | PMOS VDD to VDDP, gate SLEEP, 4 fingers of 2 um | 4.49 x 3.33 | |

The block generator (`libas/block.py`) builds libas_sram16x16 and its trim libas_sram16x4 (one
data bit) from these cells: the bit-cell array with a row driver per row on its left, a column group
per data bit below it, the generator and the header in the left column, and the supply trunks
(`doc/cells/libas_sram16x16.md`). The block is 62.82 x 75.96 um (4771.8 um2, of which the 256 bit
cells take 61.3 %) and the trim 22.5 x 75.96 um. Both are clean in drc, lvs, pex and lef of
`signoff run`. No bench runs on the block yet.

The lowered word line is measured by the lwl bench: libas_header, libas_lwl_gen, 16 libas_wl_drv and
one row of 16 cells, on the extracted netlists, first woken from a rail at 0 V and then accessed 16
times at a 10 ns cycle. Its project rows (in `signoff/sram16x16.toml`, with their limits derived in
`doc/studies/wl_limits/`) at the six corners, from `make vwl` (the same bench through `signoff sim`):

| row | limit | tt | fs_cold | fs_hot | sf_cold | sf_hot | ss_cold |
|---|---|---|---|---|---|---|---|
| wl_first, word line's first peak, mV | at least 560 | 852.4 | 839.5 | 838.4 | 841.3 | 838.6 | 844.6 |
| wl_steady, its 16th peak, mV | at least 560 | 856.2 | 842.7 | 842.2 | 844.3 | 843.0 | 847.4 |
| wl_first_fs, mV | at most 1025 (fs only) | | 839.5 | 838.4 | | | |
| vwl_wake, ns | at most 5 | 0.77 | 0.74 | 0.84 | 0.61 | 0.69 | 0.80 |

The reservoir was first sized at 5.105 um against the bit cell's earlier two word-line stacks. Taking
the second stack out so that columns tile took capacitance off the word line and lifted the peaks by
about 40 mV (886.0 mV at tt), so the reservoir is now 4.5 um. At ff_hot and at the cap_wcs copies of
the fs and sf corners the first peak is 858.6 to 866.3 mV.

Every corner is steady from the first access. With REN held at 1 the chain alone sets VWL at 742
(ss_cold) to 1042 mV (sf_hot). The planted fault `diode_stack_shorted` (a kit rsil of half a square
from VDDP to VWL, `tests/faults/`) lifts the first peak above 1200 mV at the fs corners (1207 to 1210 mV with the 5.105 um reservoir) and is
caught by wl_first_fs (`signoff run signoff/sram16x16.toml --only faults`).

The static bench's figures on the extracted netlists, from `signoff sim signoff/sram16x16.toml static
--corner X` at each acceptance corner. The bench gives each data pattern its own row (header,
generator, 16 drivers, 16 cells) and takes the peak of row 15's word line during one access after
a precharge. The all-0 row is the highest or level with the others at every corner, by at most
0.02 mV, and its cell 15 gives the read current.

| corner | word line, all 0, mV | all 1, mV | alternating, mV | read SNM, mV | hold SNM, mV | SNM with WL at VDD, mV | read current, uA |
|---|---|---|---|---|---|---|---|
| tt | 854.69 | 854.68 | 854.68 | 380.6 | 482.6 | 252.5 | 23.8 |
| fs_cold | 840.48 | 840.48 | 840.48 | 379.2 | 490.0 | 244.3 | 25.4 |
| fs_hot | 842.00 | 841.98 | 841.99 | 318.7 | 433.0 | 196.1 | 27.3 |
| sf_cold | 842.93 | 842.93 | 842.93 | 429.9 | 504.2 | 291.0 | 17.4 |
| sf_hot | 841.36 | 841.35 | 841.35 | 375.2 | 457.5 | 251.7 | 19.7 |

The data hardly moves a charge-shared level, because every cell loads the word line with one pass
gate on its 0 side and one on its 1 side. The peak is the kick when RSEL falls, above the level that
the word line holds just before it (10 to 14 mV in the runs on the 3.0 x 3.0 um working reservoir;
not measured on the drawn one).

The read-SNM row (at least 120 mV) is met at all five corners.

The periphery's characterisation on the extracted netlists (tests/test_periphery_char.py, run by
`make test`, which prints these lines from build/char; figures of 2026-12-23). Delays count from
the 50 % point of the control edge.

| case | limit | tt | other corner |
|---|---|---|---|
| precharge: BL and BLB of 16 cells from 0 V to within 10 mV of VDDP | 1 ns | 0.304 ns | 0.309 ns at fs_cold |
| mux: -250 mV from DL to BL0 of 16 cells within 10 mV, NMOS path | 0.5 ns | 0.119 ns | 0.117 ns at sf_cold |
| sense amplifier: 50 mV, DL higher and DL lower, DOUT 1.5 ns after SEN | within 60 mV of the rail | 1200.0 and 0.0 mV | the same at sf_cold |
| negative bitline into 16 cells: simulated against -VDD x Cboost / (Cboost + CBL) | 25 % | -277.9 against -286.1 mV | -271.0 against -265.2 mV at sf_cold |
| CBL of 16 cells: reader (wiring and junctions) against a ramp's charge | 0.7 to 1.1 of the ramp's | 11.10 against 12.70 fF | not run |
| boost hold: a write through the write driver, NBL driver and mux into 4 x 16 cells; BL0's trough and its loss 2 ns after BOOST_EN | trough under -80 mV, loss at most 10 % | -140.8 mV, 1.9 mV lost (1.3 %) | -125.6 mV, 15.0 mV lost (11.9 %) at fs_hot: a listed miss |

Everything else of the specification is open, above all the benches that run on the block:
`signoff/pending` lists each row with its reason, and the last line is SIGNOFF OPEN, which is not a sign-off.

## Tools the project needs

- `signoff`: the project's sign-off (the kit's KLayout DRC deck, Magic and netgen for LVS and
  extraction, ngspice benches at the specification's corners). It is on this machine's PATH and is
  not part of the project.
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
| `libas/sim.py` | ngspice runs of the characterisation benches at a corner of the specification, on netlists from `signoff extract` |
| `design/sram16x16.toml` | the sizes in use (a hand first cut) |
| `benches/` | ngspice decks run by signoff on the extracted netlists: `static.sp` (SNM), `lwl.sp` (the word line under access, wake and DC level); `periphery/`: Jinja2 decks of the periphery's characterisation, run by pytest |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest; inputs written here in `tests/cases/`, planted faults in `tests/faults/`; `tests/listed_misses.md` lists what the tests know they miss |
| `doc/design_review.rst` | the project's review table: each finding, its severity, its fix and what covers it |
| `doc/cells/` | each cell's circuit, ports and floorplan |
| `doc/studies/lwl_sizing/` | the schematic sweep that picked the generator's chain, with its output |
| `doc/studies/lwl_access/` | the generator under access: the reservoir's size against the rival schemes |
| `doc/studies/wl_limits/` | the derivation of the lwl rows' limits |
| `doc/studies/ren_timing/` | REN set-up and hold per corner |

Nothing under `build/` is committed: GDS, extracted netlists and waveforms are rebuilt.
