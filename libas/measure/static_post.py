"""Static bench post script: the DC analyses on the bit cell alone (libas.measure.cell_dc), then SNM from
the butterflies they write and the write margin."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

import numpy as np

from libas.measure import cell_dc, oplog
from libas.measure.oplog import run_dir
from libas.measure.snm import MIN_POINTS, WRDATA_COLUMNS, MeasureError, read_butterfly, snm

CONDITIONS = (
    ("read", "butterfly_read.txt"),
    ("hold", "butterfly_hold.txt"),
    ("unassisted", "butterfly_unassisted.txt"),
)

PATTERN_LEVELS = ("wl_read_all0_mv", "wl_read_all1_mv", "wl_read_alt_mv")
READ_LEVEL = "wl_read_mv"
WRITE_LEVEL = "wl_write_mv"

BITLINE_SWEEP = "bitline_sweep.txt"
WRITTEN_LEVELS = ("blmon_fall_mv", "blbmon_fall_mv")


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


def levels(folder: Path) -> tuple[float, float]:
    """(read, write) word-line levels in volts, as the transient printed them in mV."""
    text = (folder / "run.log").read_text(errors="replace")
    return printed(text, READ_LEVEL) / 1000.0, printed(text, WRITE_LEVEL) / 1000.0


def written_bitline(folder: Path) -> float:
    """V_NBL in mV: the lower of BLMON and BLBMON as the word line falls after the boost."""
    text = (folder / "run.log").read_text(errors="replace")
    return min(printed(text, name) for name in WRITTEN_LEVELS)


def read_bitline_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """(BL, Q, QB) in volts from `wrdata FILE v(q) v(qb)` of a DC sweep of BL downwards."""
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{path}: cannot be read: {e}") from None
    lines = text.splitlines()
    if not lines or all(not line.strip() for line in lines):
        raise MeasureError(f"{path}: empty file")

    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != WRDATA_COLUMNS:
            raise MeasureError(f"{path}: line {number}: {len(fields)} fields, expected {WRDATA_COLUMNS} "
                               f"(BL, Q, BL, QB): {line!r}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: a field is not a number: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number}: a value is not finite: {line!r}")
        if values[0] != values[2]:
            raise MeasureError(f"{path}: line {number}: sweep columns differ: {fields[0]}, {fields[2]}")
        rows.append((values[0], values[1], values[3]))

    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{path}: {len(rows)} points, fewer than {MIN_POINTS}")
    data = np.array(rows)
    bl = data[:, 0]
    for i in range(1, len(bl)):
        if not bl[i] < bl[i - 1]:
            raise MeasureError(f"{path}: line {i + 1}: BL is not falling: {bl[i]:.8e} V "
                               f"after {bl[i - 1]:.8e} V")
    return bl, data[:, 1], data[:, 2]


def flip_voltage(bl: np.ndarray, q: np.ndarray, qb: np.ndarray, source: str = BITLINE_SWEEP) -> float:
    """V_flip in volts: the BL level at which Q falls through QB, linear between sweep points.

    The cell must hold Q = 1 at the first point, with Q - QB at least half of the largest
    |Q - QB| of the sweep (a metastable start has Q and QB within microvolts), and cross exactly
    once. A sweep that never crosses, or crosses back, gives no figure.
    """
    difference = q - qb
    if not difference[0] >= 0.5 * float(np.max(np.abs(difference))) or not difference[0] > 0.0:
        raise MeasureError(f"{source}: the cell does not hold Q = 1 at BL = {bl[0]:.4f} V "
                           f"(Q {q[0]:.4f} V, QB {qb[0]:.4f} V)")
    high = difference > 0.0
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) == 0:
        raise MeasureError(f"{source}: Q does not fall through QB down to BL = {bl[-1]:.4f} V")
    if len(changes) > 1:
        raise MeasureError(f"{source}: Q crosses QB {len(changes)} times, not once")
    i = int(changes[0])
    fraction = difference[i] / (difference[i] - difference[i + 1])
    return float(bl[i] + fraction * (bl[i + 1] - bl[i]))


def figures(folder: Path) -> list[tuple[str, float]]:
    """(name, mV) of the three SNMs in CONDITIONS order, then V_NBL, V_flip and the write margin."""
    results = [
        (f"{name}_snm_mv", 1000.0 * snm(read_butterfly(folder / file))) for name, file in CONDITIONS
    ]
    path = folder / BITLINE_SWEEP
    v_nbl = written_bitline(folder)
    v_flip = 1000.0 * flip_voltage(*read_bitline_sweep(path), source=str(path))
    results += [("v_nbl_mv", v_nbl), ("v_flip_mv", v_flip), ("write_margin_mv", v_flip - v_nbl)]
    return results


def main(argv: list[str] | None = None, dc=cell_dc.run) -> int:
    """The DC analyses (dc: cell_dc.run, which tests replace with files of their own), then every
    figure. Every figure is computed before any is printed, so a fault in one file prints none."""
    try:
        folder = run_dir(sys.argv[1:] if argv is None else argv)
        oplog.check(folder)
        check_read_level(folder)
        dc(folder, *levels(folder))
        results = figures(folder)
    except MeasureError as e:
        print(f"static_post: {e}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
