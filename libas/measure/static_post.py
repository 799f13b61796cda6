"""Static bench post script: read, hold and unassisted SNM from the run folder's butterflies."""

from __future__ import annotations

import math
import re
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

PATTERN_LEVELS = ("wl_read_all0_mv", "wl_read_all1_mv", "wl_read_alt_mv")
READ_LEVEL = "wl_read_mv"


def printed(text: str, name: str) -> float:
    """The value of the one `name = value` line of a log."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"run.log: {name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"run.log: {name} = {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"run.log: {name} = {found[0]!r} is not a finite number")
    return value


def check_read_level(folder: Path) -> None:
    # The deck picks the read level for its butterfly, so a wrong pick would pass unseen into the SNM.
    text = (folder / "run.log").read_text(errors="replace")
    levels = {name: printed(text, name) for name in PATTERN_LEVELS}
    level = printed(text, READ_LEVEL)
    highest = max(levels, key=levels.__getitem__)
    if level != levels[highest]:
        raise MeasureError(f"run.log: {READ_LEVEL} = {level} is not the highest pattern level, "
                           f"{highest} = {levels[highest]}")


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
        check_read_level(folder)
        results = figures(folder)
    except MeasureError as e:
        print(f"static_post: {e}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
