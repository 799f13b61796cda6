"""Set-up and hold of REN around a word-line access, from swept single accesses."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from . import wave
from .snm import MeasureError

TOLERANCE = 0.010
# The word line's fall ends when it drops through this fraction of the supply.
FALL_END = 0.10


@dataclass(frozen=True)
class Access:
    setup: float
    hold: float
    peak: float
    fall_high: float


def edges(t: np.ndarray, ren: np.ndarray, rsel: np.ndarray, vdd: float) -> tuple[float, float]:
    """Set-up (REN's rise to RSEL's rise) and hold (RSEL's fall to REN's fall) at 50 % of vdd."""
    if not vdd > 0:
        raise MeasureError(f"supply {vdd} V")
    half = vdd / 2
    ren_rise, rsel_rise = wave.crossing(t, ren, half, "rise"), wave.crossing(t, rsel, half, "rise")
    ren_fall, rsel_fall = fall_after(t, ren, half, ren_rise), fall_after(t, rsel, half, rsel_rise)
    return rsel_rise - ren_rise, ren_fall - rsel_fall


def fall_after(t: np.ndarray, v: np.ndarray, level: float, start: float) -> float:
    """The first fall of v through level after start."""
    t, v = wave.checked(t, v)
    later = t > start
    if np.count_nonzero(later) < 1:
        raise MeasureError(f"no sample after {start:.6g} s")

    # Keep the sample before start so that a crossing right after it is not lost.
    first = max(int(np.argmax(later)) - 1, 0)
    tail_t, tail_v = t[first:], v[first:]
    hits = (tail_v[:-1] > level) & (tail_v[1:] <= level) & (tail_t[1:] > start)
    if not np.any(hits):
        raise MeasureError(f"no fall through {level:.6g} V after {start:.6g} s")
    i = int(np.argmax(hits))
    return float(tail_t[i] + (tail_t[i + 1] - tail_t[i]) * (level - tail_v[i]) / (tail_v[i + 1] - tail_v[i]))


def access(t: np.ndarray, wl: np.ndarray, ren: np.ndarray, rsel: np.ndarray, vdd: float) -> Access:
    """Edges and word-line figures of one access. The peak is the highest word-line level from
    RSEL's rise to the end of the word line's fall, fall_high the highest from RSEL's fall to that end."""
    t, wl = wave.checked(t, wl)
    setup, hold = edges(t, ren, rsel, vdd)
    rsel_rise = wave.crossing(t, rsel, vdd / 2, "rise")
    rsel_fall = fall_after(t, rsel, vdd / 2, rsel_rise)
    end = fall_after(t, wl, FALL_END * vdd, rsel_fall)
    return Access(setup, hold, highest(t, wl, rsel_rise, end), highest(t, wl, rsel_fall, end))


def highest(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> float:
    window = (t >= start) & (t <= stop)
    if not np.any(window):
        raise MeasureError(f"no sample between {start:.6g} and {stop:.6g} s")
    return float(np.max(v[window]))


def read(path: Path, vdd: float) -> Access:
    """One access from a wrdata file of v(wl), v(ren), v(rsel)."""
    t, (wl, ren, rsel) = wave.read_wrdata(path, 3)
    return access(t, wl, ren, rsel, vdd)


def pick(grid: Sequence[float], figures: Sequence, reference, tolerance: float = TOLERANCE) -> float:
    """The smallest grid value from which every larger grid value has all its figures within
    tolerance (strictly) of the reference. A figure is a number or a tuple of numbers shaped like
    the reference; the grid may come in any order."""
    if not (isinstance(tolerance, (int, float)) and tolerance > 0):
        raise MeasureError(f"tolerance {tolerance!r}")
    values = numbers(grid, "grid")
    if len(values) < 2:
        raise MeasureError(f"{len(values)} grid values, fewer than 2")
    if len(set(values)) != len(values):
        raise MeasureError("the grid repeats a value")
    if len(figures) != len(values):
        raise MeasureError(f"{len(figures)} figures for {len(values)} grid values")
    target = numbers(reference if isinstance(reference, (tuple, list)) else [reference], "reference")
    rows = []
    for value, figure in zip(values, figures):
        row = numbers(figure if isinstance(figure, (tuple, list)) else [figure], f"figure at {value:g}")
        if len(row) != len(target):
            raise MeasureError(f"figure at {value:g} has {len(row)} values, the reference {len(target)}")
        rows.append((value, all(abs(a - b) < tolerance for a, b in zip(row, target))))

    rows.sort()
    if not rows[-1][1]:
        raise MeasureError(f"not within {tolerance * 1e3:.3g} mV of the reference even at the grid's "
                           f"largest value {rows[-1][0]:g}")
    settled = rows[-1][0]
    for value, inside in reversed(rows):
        if not inside:
            break
        settled = value
    return settled


def numbers(items, what: str) -> list[float]:
    try:
        listed = list(items)
    except TypeError:
        raise MeasureError(f"{what}: {items!r} is not a sequence") from None
    if not all(isinstance(item, (int, float, np.integer, np.floating)) and not isinstance(item, bool)
               for item in listed):
        raise MeasureError(f"{what}: not a number in {items!r}")
    values = [float(item) for item in listed]
    if not all(math.isfinite(v) for v in values):
        raise MeasureError(f"{what}: not finite: {items!r}")
    return values
