"""lwl bench post script: first and steady word-line peaks, and the accesses it takes to get there."""

from __future__ import annotations

import math
import re
import sys
from pathlib import Path

from libas.measure import oplog
from libas.measure.oplog import run_dir
from libas.measure.snm import MeasureError

ACCESSES = 16
STEADY_MV = 5.0

# Figures the deck prints itself. They are checked here so that a run without them fails, and they
# are not printed again.
DECK_FIGURES = ("vwl_dc_mv", "vwl_wake_ns")

PEAK = re.compile(r"^\s*wl_peak_(\d+)_mv\s*=(.*)$")


def _number(text: str, name: str, log: Path) -> float:
    token = text.split()[0] if text.split() else ""
    try:
        value = float(token)
    except ValueError:
        raise MeasureError(f"{log}: {name} = {text.strip()!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{log}: {name} = {token} is not a finite number")
    return value


def peaks(log: Path) -> list[float]:
    """The word-line peak of each access in mV, access 1 first."""
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{log}: no such file") from None
    found: dict[int, float] = {}
    for line in text.splitlines():
        match = PEAK.match(line)
        if not match:
            continue
        access = int(match[1])
        name = f"wl_peak_{access}_mv"
        if not 1 <= access <= ACCESSES:
            raise MeasureError(f"{log}: {name} is outside accesses 1 to {ACCESSES}")
        if access in found:
            raise MeasureError(f"{log}: {name} printed twice")
        found[access] = _number(match[2], name, log)
    missing = [access for access in range(1, ACCESSES + 1) if access not in found]
    if missing:
        raise MeasureError(f"{log}: no peak for access {', '.join(map(str, missing))}")

    for name in DECK_FIGURES:
        values = re.findall(rf"^\s*{name}\s*=(.*)$", text, re.M)
        if len(values) != 1:
            raise MeasureError(f"{log}: {name} printed {len(values)} times, expected once")
        _number(values[0], name, log)
    return [found[access] for access in range(1, ACCESSES + 1)]


def accesses_to_steady(values: list[float]) -> int:
    """The first access from which every later peak is within STEADY_MV of the one before it."""
    moving = [k for k in range(1, len(values)) if abs(values[k] - values[k - 1]) >= STEADY_MV]
    if moving and moving[-1] == len(values) - 1:
        raise MeasureError(
            f"not steady: access {len(values)} peaks at {values[-1]:.2f} mV, "
            f"{values[-1] - values[-2]:+.2f} mV from access {len(values) - 1}")
    return moving[-1] + 1 if moving else 1


def figures(folder: Path) -> list[tuple[str, float | int]]:
    values = peaks(folder / "run.log")
    return [
        ("wl_first_mv", values[0]),
        ("wl_steady_mv", values[-1]),
        ("accesses_to_steady", accesses_to_steady(values)),
    ]


def main(argv: list[str] | None = None) -> int:
    try:
        folder = run_dir(sys.argv[1:] if argv is None else argv)
        oplog.check(folder)
        results = figures(folder)
    except MeasureError as e:
        print(f"lwl_post: {e}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
