# Libas

Libas sizes and draws the read and write assist of a 6T SRAM on IHP SG13G2 at 1.2 V
(sg13_lv_nmos, sg13_lv_pmos, cap_cmim): a lowered-wordline generator and, later, a negative-bitline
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
prints its sizes and cell areas. **The optuna sizer is not built yet**: the design file holds a hand
first cut (`docs/studies/lwl_first_cut/`), and `make size` does not search.

`make test` runs the tests, then the sign-off. The sign-off's last line is its verdict: **only a
last line of `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that everything that failed is
listed in `signoff/pending` with its reason; CI prints that list. The run's wall time is printed
after it.

Other targets: `make vwl` prints the generator's VWL at every corner of the specification, on the
extracted netlists (`python -m libas vwl`, through `signoff sim` of the lwl bench; about 3.5 min on
2 cores), with its bypass level and the time it takes to settle after REN rises.

## Where it stands

Built: `libas_bitcell` and `libas_lwl_gen`, clean in drc, lvs, pex and lef of `signoff run`. The
static bench's figures on the extracted netlists, from `make test` (signoff run of 2026-12-23):

| corner | VWL in a read, mV | read SNM, mV | hold SNM, mV | SNM with WL at VDD, mV | read current, uA |
|---|---|---|---|---|---|
| tt | 870 | 375.0 | 482.6 | 252.5 | 25.2 |
| fs_cold | 836 | 381.0 | 490.0 | 244.3 | 24.9 |
| fs_hot | 821 | 325.7 | 433.0 | 196.1 | 25.4 |
| sf_cold | 1065 | 343.9 | 504.4 | 291.0 | 40.2 |
| sf_hot | 1186 | 256.6 | 457.5 | 251.7 | 47.8 |

The read-SNM row (at least 120 mV) is met at all five corners. Everything else of the specification
is open: `signoff/pending` lists each row with its reason, and the last line is SIGNOFF OPEN, which
is not a sign-off.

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
| `libas/cells/` | one frozen dataclass per cell, emitting SPICE, GDS and LEF: `libas_bitcell`, `libas_lwl_gen` |
| `libas/measure/` | the SNM calculator, the static bench's post script, the operating-point check of bench logs |
| `design/sram16x16.toml` | the sizes in use (a hand first cut) |
| `benches/` | ngspice decks run by signoff on the extracted netlists: `static.sp` (SNM), `lwl.sp` (VWL) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest; inputs written here in `tests/cases/`, planted faults (later) in `tests/faults/` |
| `docs/review.md` | the project's review table: each design-review finding and what covers it |
| `docs/studies/lwl_sizing/` | the schematic sweep that picked the generator's first cut, with its output |

Nothing under `build/` is committed: GDS, extracted netlists and waveforms are rebuilt.
