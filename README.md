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
extracted netlists (`python -m libas vwl`, through `signoff sim`).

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
| `libas/measure/` | the SNM calculator and the static bench's post script |
| `design/sram16x16.toml` | the sizes in use (a hand first cut) |
| `benches/` | ngspice decks run by signoff on the extracted netlists: `static.sp` (SNM), `lwl.sp` (VWL) |
| `signoff/` | the sign-off configuration, the locked limits, and `pending` |
| `tests/` | pytest; inputs written here in `tests/cases/`, planted faults (later) in `tests/faults/` |
| `docs/review.md` | the project's review table: each design-review finding and what covers it |

Nothing under `build/` is committed: GDS, extracted netlists and waveforms are rebuilt.
