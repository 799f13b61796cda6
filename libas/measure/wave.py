"""Waveforms of the project's characterisation benches: ngspice wrdata files, the figures read
from them (edge crossing, settling time, extreme level, final level) and the judges of their limits.

A wrdata file of a transient with k vectors has 2k columns: time, v1, time, v2, ...; the time
columns must be equal and strictly increasing. Every fault raises MeasureError, which names the
file and the line where the fault is in a file.
"""

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

from .snm import MeasureError


def read_wrdata(path: Path, vectors: int) -> tuple[np.ndarray, list[np.ndarray]]:
    p = Path(path)
    try:
        lines = p.read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 2 * vectors:
            raise MeasureError(f"{p}: line {number}: {len(fields)} fields, expected {2 * vectors}")
        try:
            values = [float(f) for f in fields]
        except ValueError:
            raise MeasureError(f"{p}: line {number}: not a number: {line!r}") from None
        if not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{p}: line {number}: not finite: {line!r}")
        if any(values[2 * i] != values[0] for i in range(vectors)):
            raise MeasureError(f"{p}: line {number}: the time columns differ")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{p}: {len(rows)} points, fewer than 2")
    data = np.array(rows)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        bad = int(np.argmax(np.diff(t) <= 0)) + 2
        raise MeasureError(f"{p}: line {bad}: time does not increase")
    return t, [data[:, 2 * i + 1] for i in range(vectors)]


def checked(t: np.ndarray, v: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """t and v as float arrays. Fails unless they are equally long and finite, hold at least two
    samples, and t strictly increases."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError(f"time has shape {t.shape}, waveform {v.shape}")
    if len(t) < 2:
        raise MeasureError(f"{len(t)} samples, fewer than 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a sample is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasureError(f"time does not increase after sample {int(np.argmax(np.diff(t) <= 0))}")
    return t, v


def crossing(t: np.ndarray, v: np.ndarray, level: float, edge: str) -> float:
    """Time of v's first crossing of level, rising ("rise") or falling ("fall"), interpolated
    between the two samples around it. A level never crossed that way fails."""
    t, v = checked(t, v)
    if edge == "rise":
        hits = (v[:-1] < level) & (v[1:] >= level)
    elif edge == "fall":
        hits = (v[:-1] > level) & (v[1:] <= level)
    else:
        raise MeasureError(f"edge {edge!r}, expected 'rise' or 'fall'")
    if not np.any(hits):
        raise MeasureError(f"no {edge} through {level:.6g} V between {t[0]:.6g} and {t[-1]:.6g} s")
    i = int(np.argmax(hits))
    return float(t[i] + (t[i + 1] - t[i]) * (level - v[i]) / (v[i + 1] - v[i]))


def settle_time(t: np.ndarray, v: np.ndarray, target: float, tol: float, start: float) -> float:
    """Seconds from start until v enters target +- tol for good; fails if it is outside at the end."""
    after = t >= start
    if not np.any(after):
        raise MeasureError(f"no sample after {start} s")
    tt, vv = t[after], v[after]
    outside = np.abs(vv - target) > tol
    if outside[-1]:
        raise MeasureError(f"not settled: {vv[-1]:.6g} V at the end, target {target:.6g} V +- {tol:.3g} V")
    if not np.any(outside):
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    # Linear crossing between the last sample outside and the next one inside.
    v0, v1 = abs(vv[last] - target) - tol, abs(vv[last + 1] - target) - tol
    crossing = tt[last] + (tt[last + 1] - tt[last]) * v0 / (v0 - v1)
    return float(crossing - start)


def settled_by(t: np.ndarray, v: np.ndarray, target: float, tol: float, start: float, limit: float) -> bool:
    """Whether v is within target +- tol for good at most limit seconds after start."""
    return settle_time(t, v, target, tol, start) <= limit


def trough(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> tuple[float, float]:
    """Time and level of the least sample between start and stop (the first, if it repeats)."""
    window = np.nonzero((t >= start) & (t <= stop))[0]
    if len(window) == 0:
        raise MeasureError(f"no sample between {start} and {stop} s")
    least = int(window[np.argmin(v[window])])
    return float(t[least]), float(v[least])


def lowest(t: np.ndarray, v: np.ndarray, start: float, stop: float) -> float:
    return trough(t, v, start, stop)[1]


def level_at(t: np.ndarray, v: np.ndarray, when: float) -> float:
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"{when} s is outside the run ({t[0]} to {t[-1]} s)")
    return float(np.interp(when, t, v))


def slowest(times: dict[str, float]) -> tuple[str, float]:
    """The name and value of the greatest time; an empty set fails."""
    if not times:
        raise MeasureError("no time to compare")
    name = max(times, key=lambda k: times[k])
    return name, times[name]


def within(measured: float, predicted: float, fraction: float) -> bool:
    """Whether measured lies within fraction x |predicted| of predicted; a zero prediction fails."""
    if predicted == 0 or fraction <= 0:
        raise MeasureError(f"no relative band around {predicted} with fraction {fraction}")
    return abs(measured - predicted) <= fraction * abs(predicted)


def near_rail(v: float, rail: float, vdd: float, fraction: float) -> bool:
    """Whether v lies within fraction x vdd of rail (0 V or vdd)."""
    if vdd <= 0 or rail not in (0.0, vdd) or not 0 < fraction < 1:
        raise MeasureError(f"rail {rail} V of a {vdd} V supply with fraction {fraction}")
    return abs(v - rail) <= fraction * vdd


def boost_held(least: float, later: float, depth: float, fraction: float) -> bool:
    """Whether a negative boost reached depth (least <= depth) and had lost at most fraction of its
    magnitude by the later level (later - least <= fraction x |least|)."""
    if depth >= 0 or not 0 < fraction < 1:
        raise MeasureError(f"depth {depth} V with fraction {fraction}")
    return least <= depth and later - least <= fraction * abs(least)


def logic_level(v: float, vdd: float) -> int:
    """1 above 90 % of the supply, 0 below 10 %; a level between is no logic value and fails."""
    if vdd <= 0:
        raise MeasureError(f"supply {vdd} V")
    if v > 0.9 * vdd:
        return 1
    if v < 0.1 * vdd:
        return 0
    raise MeasureError(f"{v:.4g} V is neither above 90 % nor below 10 % of {vdd:.4g} V")
