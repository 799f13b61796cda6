"""Operating-point check of a bench's ngspice log: a bench whose operating point did not converge
by Newton's method (ngspice then falls back to a pseudo-transient op, which ignores .ic and .nodeset)
gives no figure.

    python -m libas.measure.oplog [DIR]

DIR is the run folder and defaults to $SIGNOFF_DIR; it must hold run.log. It prints `op_newton = 1`
and exits 0 only on a log that shows a finished operating point (the transient's initial solution,
or the data rows of an op or DC analysis) and none of the fallback's lines. Anything else fails.
"""

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

from libas.measure.snm import MeasureError

# Lines ngspice 45 prints when the Newton homotopies fail and the pseudo-transient op takes over.
FALLBACK = ("source stepping failed", "Transient op started")
# Lines it prints once an operating point is solved: before a transient, or as an op or DC's rows
FINISHED = re.compile(r"^\s*(Initial Transient Solution\s*$|No\. of Data Rows\s*:\s*\d+\s*$)")


def run_dir(argv: list[str]) -> Path:
    if len(argv) > 1:
        raise MeasureError(
            f"usage: python -m libas.measure.<post> [DIR]; {len(argv)} arguments given"
        )
    if argv:
        folder = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            raise MeasureError("no run folder: give DIR or set SIGNOFF_DIR")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"{path}: not a folder")
    return path


def check(folder: Path, name: str = "run.log") -> None:
    log = folder / name
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{log}: no such file") from None
    if not text.strip():
        raise MeasureError(f"{log}: empty file")
    for number, line in enumerate(text.splitlines(), start=1):
        if any(marker in line for marker in FALLBACK):
            raise MeasureError(f"{log}: line {number}: the operating point did not converge by Newton: {line.strip()}")
    if not any(FINISHED.match(line) for line in text.splitlines()):
        raise MeasureError(f"{log}: no finished operating point (no 'Initial Transient Solution' and no "
                           "'No. of Data Rows' line)")


def main(argv: list[str] | None = None) -> int:
    try:
        check(run_dir(sys.argv[1:] if argv is None else argv))
    except MeasureError as e:
        print(f"oplog: {e}", file=sys.stderr)
        return 1
    print("op_newton = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
