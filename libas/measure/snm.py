"""Static noise margin (SNM) of a 6T bit cell from its butterfly.

The static bench sweeps one voltage s and writes, with ngspice `wrdata FILE v(qb_a) v(q_b)` and
`wr_singlescale` off, four whitespace-separated columns per line and no header:

    s  QB(Q=s)  s  Q(QB=s)

Column 0 is the swept voltage, column 1 the QB node while Q is forced to s (curve 1, QB = f(Q)),
column 2 the same sweep again, column 3 the Q node while QB is forced to s (curve 2, Q = g(QB)).
All values are in volts. ngspice-45 prints each value as `% .8e` followed by one space.

Both curves are drawn in one plane, x = Q and y = QB: curve 1 is y = f(x), curve 2 is x = g(y).
SNM is the side of the largest axis-aligned square that fits in the smaller of the two lobes
between them (Seevinck, List and Lohstroh, IEEE JSSC 22(5), 1987).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy.typing import NDArray

WRDATA_COLUMNS = 4
MIN_POINTS = 10
# Lines y = x + c in the 45-degree method, and squares' corner points per axis in the search.
ROTATION_LINES = 2001
SEARCH_POINTS = 801

FloatArray = NDArray[np.float64]


class MeasureError(ValueError):
    """Simulation output that a figure cannot be computed from."""


def _first_fault(
    s: FloatArray, qb_of_q: FloatArray, q_of_qb: FloatArray
) -> tuple[int, str] | None:
    """Index of the first point that breaks the sweep or the curves, and why; None if none does.

    The 45-degree construction needs one crossing of each line y = x + c with each curve. That
    holds when neither curve rises as fast as the sweep: QB - Q falls along curve 1 and
    QB - Q rises along curve 2. Any inverter's transfer curve falls, so it passes.
    """
    step = np.diff(s)
    for i in range(len(step)):
        if not step[i] > 0.0:
            return i + 1, (
                f"sweep is not strictly increasing: s = {float(s[i + 1]):.8e} V "
                f"after {float(s[i]):.8e} V"
            )
    rise_1 = np.diff(qb_of_q)
    rise_2 = np.diff(q_of_qb)
    for i in range(len(step)):
        if not rise_1[i] < step[i]:
            return i + 1, (
                f"curve 1 (column 1, QB with Q forced) rises by {float(rise_1[i]):.8e} V "
                f"over a sweep step of {float(step[i]):.8e} V: not an inverter's transfer curve"
            )
        if not rise_2[i] < step[i]:
            return i + 1, (
                f"curve 2 (column 3, Q with QB forced) rises by {float(rise_2[i]):.8e} V "
                f"over a sweep step of {float(step[i]):.8e} V: not an inverter's transfer curve"
            )
    return None


@dataclass(frozen=True, eq=False)
class Butterfly:
    """Two transfer curves of a bit cell on one sweep s, volts.

    qb_of_q[i] is QB while Q is forced to s[i] (curve 1); q_of_qb[i] is Q while QB is forced to
    s[i] (curve 2). source names where the data came from, for error messages.
    """

    s: FloatArray
    qb_of_q: FloatArray
    q_of_qb: FloatArray
    source: str = "butterfly"

    def __post_init__(self) -> None:
        arrays = {}
        for name in ("s", "qb_of_q", "q_of_qb"):
            a = np.array(getattr(self, name), dtype=np.float64)
            if a.ndim != 1:
                raise MeasureError(f"{self.source}: {name} is not one-dimensional")
            if not np.all(np.isfinite(a)):
                raise MeasureError(f"{self.source}: {name} holds a value that is not finite")
            a.setflags(write=False)
            arrays[name] = a
        n = len(arrays["s"])
        if len(arrays["qb_of_q"]) != n or len(arrays["q_of_qb"]) != n:
            raise MeasureError(f"{self.source}: s, qb_of_q and q_of_qb differ in length")
        if n < MIN_POINTS:
            raise MeasureError(f"{self.source}: {n} points, fewer than {MIN_POINTS}")
        fault = _first_fault(arrays["s"], arrays["qb_of_q"], arrays["q_of_qb"])
        if fault is not None:
            raise MeasureError(f"{self.source}: point {fault[0]}: {fault[1]}")
        for name, a in arrays.items():
            object.__setattr__(self, name, a)


def read_butterfly(path: str | Path) -> Butterfly:
    """Read one wrdata butterfly file (format in the module docstring).

    Every fault raises MeasureError naming the file and, where there is one, the line (counted
    from 1): a missing or unreadable file, an empty file, a blank line, a line without exactly
    four fields, a field that is not a number, a value that is NaN or infinite, columns 0 and 2
    that differ, a sweep that is not strictly increasing, a curve that rises as fast as the
    sweep, fewer than MIN_POINTS points.
    """
    p = Path(path)
    try:
        text = p.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{p}: no such file") from None
    except (OSError, UnicodeDecodeError) as e:
        raise MeasureError(f"{p}: cannot be read: {e}") from None
    lines = text.splitlines()
    if not lines or all(not ln.strip() for ln in lines):
        raise MeasureError(f"{p}: empty file")
    rows: list[tuple[float, float, float]] = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != WRDATA_COLUMNS:
            raise MeasureError(
                f"{p}: line {number}: {len(fields)} fields, expected {WRDATA_COLUMNS} "
                f"(s, QB(Q=s), s, Q(QB=s)): {line!r}"
            )
        values = []
        for column, field in enumerate(fields):
            try:
                v = float(field)
            except ValueError:
                raise MeasureError(
                    f"{p}: line {number}: column {column} is not a number: {field!r}"
                ) from None
            if not math.isfinite(v):
                raise MeasureError(f"{p}: line {number}: column {column} is {field!r}")
            values.append(v)
        if values[0] != values[2]:
            raise MeasureError(
                f"{p}: line {number}: sweep columns differ: "
                f"column 0 = {fields[0]}, column 2 = {fields[2]}"
            )
        rows.append((values[0], values[1], values[3]))
    data = np.array(rows, dtype=np.float64)
    s, qb_of_q, q_of_qb = data[:, 0], data[:, 1], data[:, 2]
    fault = _first_fault(s, qb_of_q, q_of_qb)
    if fault is not None:
        raise MeasureError(f"{p}: line {fault[0] + 1}: {fault[1]}")
    if len(rows) < MIN_POINTS:
        raise MeasureError(f"{p}: {len(rows)} points, fewer than {MIN_POINTS}")
    return Butterfly(s=s, qb_of_q=qb_of_q, q_of_qb=q_of_qb, source=str(p))


def _line_gap(b: Butterfly, c: FloatArray) -> FloatArray:
    """x2 - x1 on each line y = x + c: x1 where the line meets curve 1, x2 where it meets curve 2.

    Past the ends of the sweep each curve goes on flat at its end value (a node forced beyond
    the rail leaves the other node where the rail left it), so every line meets both curves and
    a crossing at a corner of the sweep is still found.
    """
    s = b.s
    c1 = b.qb_of_q - s  # c of the line through each point of curve 1; falls along s
    c2 = s - b.q_of_qb  # c of the line through each point of curve 2; rises along s
    c1_in = np.clip(c, c1[-1], c1[0])
    x1 = np.interp(c1_in, c1[::-1], s[::-1]) - (c - c1_in)
    c2_in = np.clip(c, c2[0], c2[-1])
    y2 = np.interp(c2_in, c2, s) + (c - c2_in)
    return (y2 - c) - x1


def lobe_sides(b: Butterfly, lines: int = ROTATION_LINES) -> tuple[float, float]:
    """Sides in volts of the largest axis-aligned squares in the two lobes: (right, left).

    Method, 45-degree rotation. Curves are linear between samples. On each line y = x + c, take
    x1 where the line meets curve 1 and x2 where it meets curve 2. The segment between the two
    points is the diagonal of an axis-aligned square with side |x2 - x1|. Its other two corners,
    (x1, y2) and (x2, y1), lie between the curves because both curves fall, so the square fits;
    and any square in a lobe has its diagonal on one such line, inside that segment. The largest
    square of a lobe is therefore the largest |x2 - x1| over the lines through the lobe.

    Lobes. x2 - x1 changes sign where the curves cross. A lobe is the region enclosed between
    two consecutive crossings. "right" is the lobe where curve 2 lies right of curve 1 along the
    line (x2 > x1): the lower-right lobe, the state Q high, QB low. "left" is the lobe where
    curve 2 lies left (x2 < x1): the upper-left lobe, the state Q low, QB high. The open regions
    beyond the outermost crossings are not lobes. A bistable cell crosses three times and has
    both lobes. A cell that crosses once is monostable at that condition: it encloses no region,
    and both sides are 0.0.

    Grid. `lines` lines, evenly spaced in c over every c at which either curve or the flat
    extension meets a line, with 1 % of that span added at each end. Near the best line of each
    lobe, `lines` more lines fill the two grid steps around it. The gap changes by at most 1 V per
    volt of c, so a peak missed by the first grid costs at most half its step: 0.6 mV for a
    sweep of 0 V to 1.2 V with 2001 lines. A lobe narrower than one step in c is not seen;
    its square is under half that step.
    """
    if lines < 3:
        raise ValueError(f"lines = {lines}: at least 3 are needed")
    s, f, g = b.s, b.qb_of_q, b.q_of_qb
    c_lo = min(f[-1] - s[-1], s[0] - g[0], f[-1] - g[0])
    c_hi = max(f[0] - s[0], s[-1] - g[-1], f[0] - g[-1])
    pad = 0.01 * (c_hi - c_lo)
    c = np.linspace(c_lo - pad, c_hi + pad, lines)
    gap = _line_gap(b, c)
    sign = np.sign(gap)
    # A gap of exactly zero is not a crossing by itself: it takes the sign before it.
    index = np.where(sign != 0.0, np.arange(lines), 0)
    sign = sign[np.maximum.accumulate(index)]
    crossings = np.nonzero(sign[1:] != sign[:-1])[0]
    # Per lobe (+1.0 right, -1.0 left): the largest gap on the first grid and its line.
    best = {1.0: (0.0, -1), -1.0: (0.0, -1)}
    for a, z in zip(crossings[:-1], crossings[1:]):
        lobe = slice(a + 1, z + 1)
        direction = float(sign[a + 1])
        j = a + 1 + int(np.argmax(direction * gap[lobe]))
        value = float(direction * gap[j])
        if value > best[direction][0]:
            best[direction] = (value, j)
    sides = []
    for direction in (1.0, -1.0):
        value, j = best[direction]
        if j > 0:
            fine = np.linspace(c[j - 1], c[j + 1], lines)
            value = max(value, float(np.max(direction * _line_gap(b, fine))))
        sides.append(value)
    return sides[0], sides[1]


def snm(b: Butterfly, lines: int = ROTATION_LINES) -> float:
    """SNM in volts: the side of the largest square in the smaller lobe (0.0 if monostable)."""
    return min(lobe_sides(b, lines))


def square_search_sides(b: Butterfly, points: int = SEARCH_POINTS) -> tuple[float, float]:
    """Sides in volts of the largest squares in the two lobes, (right, left), by direct search.

    A cross-check on lobe_sides that shares none of its geometry. Corner points form a grid of
    `points` by `points` over the sweep range. A square of side a, inside the sweep range on both
    axes, with its lower-left corner at a grid point fits in the right lobe when all four
    corners lie on or above curve 1 (y >= f(x)) and on or left of curve 2 (x <= g(y)); in the
    left lobe when all four lie on or below curve 1 and on or right of curve 2. Whether some
    square of side a fits falls off monotonically with a, so a is found by bisection. Curves are
    linear between samples.

    Accuracy: the best square's corner is off the grid by up to one grid step, so the side is
    low by up to one step (1.5 mV for 0 V to 1.2 V at 801 points). The search does not tell a
    lobe from the small open regions beyond the stable points; it is a cross-check for bistable
    butterflies, not a measurement of monostable ones.
    """
    s, f, g = b.s, b.qb_of_q, b.q_of_qb
    grid = np.linspace(s[0], s[-1], points)
    span = float(s[-1] - s[0])

    def fits(a: float, right: bool) -> bool:
        # Rows are the lower edge y, columns the left edge x. The square stays inside the sweep
        # range: past it the flat extension of the curves leaves open regions that are no lobe.
        corner = grid[: int(np.searchsorted(grid, s[-1] - a, side="right"))]
        ok = np.ones((len(corner), len(corner)), dtype=bool)
        test = np.empty_like(ok)
        for dx, dy in ((0.0, 0.0), (a, 0.0), (0.0, a), (a, a)):
            x = corner + dx
            y = corner + dy
            f_x = np.interp(x, s, f)
            g_y = np.interp(y, s, g)
            if right:
                ok &= np.greater_equal(y[:, None], f_x[None, :], out=test)
                ok &= np.less_equal(x[None, :], g_y[:, None], out=test)
            else:
                ok &= np.less_equal(y[:, None], f_x[None, :], out=test)
                ok &= np.greater_equal(x[None, :], g_y[:, None], out=test)
        return bool(ok.any())

    sides = []
    for right in (True, False):
        lo, hi = 0.0, span
        if not fits(lo, right):
            sides.append(0.0)
            continue
        # Stop at 0.1 mV, well under the grid step that limits the accuracy.
        while hi - lo > 1e-4:
            mid = 0.5 * (lo + hi)
            if fits(mid, right):
                lo = mid
            else:
                hi = mid
        sides.append(lo)
    return sides[0], sides[1]


def square_search_snm(b: Butterfly, points: int = SEARCH_POINTS) -> float:
    """SNM in volts by the direct square search: the smaller of square_search_sides."""
    return min(square_search_sides(b, points))
