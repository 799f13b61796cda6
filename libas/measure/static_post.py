"""Static bench post script: read, hold and unassisted SNM from the run folder's butterflies."""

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
    # Every figure is computed before any is printed, so a fault in one file prints none.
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
