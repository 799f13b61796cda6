"""Post script of the static bench: SNM of the bit cell at three word-line conditions.

    python -m libas.measure.static_post [DIR]

DIR is the run folder and defaults to $SIGNOFF_DIR. It must hold the bench's three wrdata files
(format in libas.measure.snm):

    butterfly_read.txt        word line at the lowered read level
    butterfly_hold.txt        word line at 0 V
    butterfly_unassisted.txt  word line at VDD

On success it prints, in mV with 2 decimals and in this order,

    read_snm_mv = X
    hold_snm_mv = X
    unassisted_snm_mv = X

and exits 0. First it checks the bench's run.log (libas.measure.oplog): an operating point that
ngspice found only by its pseudo-transient fallback gives no figure. All three figures are computed
before any is printed: on a fault in the log or in any file it prints the fault to stderr, prints
no figure and exits 1. It applies no limit.
"""

from __future__ import annotations

import sys
from pathlib import Path

from libas.measure import oplog
from libas.measure.oplog import run_dir
from libas.measure.snm import MeasureError, read_butterfly, snm

CONDITIONS = (
    ("read", "butterfly_read.txt"),
    ("hold", "butterfly_hold.txt"),
    ("unassisted", "butterfly_unassisted.txt"),
)


def figures(folder: Path) -> list[tuple[str, float]]:
    """(name, SNM in mV) for each condition, in CONDITIONS order."""
    return [
        (f"{name}_snm_mv", 1000.0 * snm(read_butterfly(folder / file))) for name, file in CONDITIONS
    ]


def main(argv: list[str] | None = None) -> int:
    try:
        folder = run_dir(sys.argv[1:] if argv is None else argv)
        oplog.check(folder)
        results = figures(folder)
    except MeasureError as e:
        print(f"static_post: {e}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
