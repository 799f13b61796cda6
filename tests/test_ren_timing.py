"""REN set-up and hold picking (libas.measure.ren_timing) on hand-made figures and waveforms."""

from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from libas.measure import ren_timing
from libas.measure.snm import MeasureError

CASES = Path(__file__).parent / "cases" / "ren_timing"
GRID = [round(-1.0 + 0.05 * k, 3) for k in range(41)]
REFERENCE = 0.850


def step(edge: float, before: float, after: float = 0.0) -> list[float]:
    """Figures that sit before volts off the reference below edge, after volts off from edge on."""
    return [REFERENCE + (before if value < edge else after) for value in GRID]


# Picking

def test_pick_finds_the_first_settled_value() -> None:
    assert ren_timing.pick(GRID, step(0.1, 0.300, 0.004), REFERENCE) == 0.1
    assert ren_timing.pick(GRID, step(-0.35, -0.250), REFERENCE) == -0.35


def test_pick_just_past_and_just_under_10_mv() -> None:
    assert ren_timing.pick(GRID, step(0.0, 0.0101, 0.0099), REFERENCE) == 0.0
    assert ren_timing.pick(GRID, step(0.0, 0.0099, 0.0099), REFERENCE) == -1.0
    assert ren_timing.pick(GRID, step(0.0, -0.0101, -0.0099), REFERENCE) == 0.0
    assert ren_timing.pick(GRID, step(0.0, -0.0099, 0.0), REFERENCE) == -1.0


def test_pick_takes_the_last_excursion() -> None:
    # Within at -0.5, out again at 0.2: the set-up is the value after 0.2.
    figures = [REFERENCE + (0.020 if value < -0.5 or value == 0.2 else 0.0) for value in GRID]
    assert ren_timing.pick(GRID, figures, REFERENCE) == 0.25


def test_pick_does_not_depend_on_the_grid_order() -> None:
    figures = step(0.3, 0.050)
    assert ren_timing.pick(GRID[::-1], figures[::-1], REFERENCE) == 0.3
    order = np.random.default_rng(7).permutation(len(GRID))
    assert ren_timing.pick([GRID[i] for i in order], [figures[i] for i in order], REFERENCE) == 0.3


def test_pick_of_two_figures_takes_the_later_in_both_orders() -> None:
    # Peak out below -0.2, fall_high out below 0.4, then the other way round.
    early, late = step(-0.2, 0.030), step(0.4, 0.030)
    pairs = list(zip(early, late))
    swapped = list(zip(late, early))
    assert ren_timing.pick(GRID, pairs, (REFERENCE, REFERENCE)) == 0.4
    assert ren_timing.pick(GRID, swapped, (REFERENCE, REFERENCE)) == 0.4
    assert ren_timing.pick(GRID, [(a, 0.5) for a in early], (REFERENCE, 0.5)) == -0.2
    assert ren_timing.pick(GRID, [(0.5, b) for b in late], (0.5, REFERENCE)) == 0.4


def test_pick_fails_on_a_grid_that_never_settles() -> None:
    with pytest.raises(MeasureError, match="largest value 1"):
        ren_timing.pick(GRID, step(1.0, 0.0, 0.0101), REFERENCE)
    with pytest.raises(MeasureError, match="largest value"):
        ren_timing.pick(GRID, step(2.0, 0.5), REFERENCE)


@pytest.mark.parametrize("grid, figures, reference, match", [
    ([], [], REFERENCE, "fewer than 2"),
    ([0.5], [REFERENCE], REFERENCE, "fewer than 2"),
    ([0.0, 0.0, 0.5], [REFERENCE] * 3, REFERENCE, "repeats"),
    ([0.0, 0.5], [REFERENCE], REFERENCE, "1 figures for 2"),
    ([0.0, 0.5], [REFERENCE, float("nan")], REFERENCE, "not finite"),
    ([0.0, 0.5], [REFERENCE, "0.85"], REFERENCE, "not a number"),
    ([0.0, 0.5], [REFERENCE, None], REFERENCE, "not a number"),
    ([0.0, 0.5], [REFERENCE, REFERENCE], None, "not a number"),
    ([0.0, 0.5], [REFERENCE, REFERENCE], float("inf"), "not finite"),
    ([0.0, float("nan")], [REFERENCE, REFERENCE], REFERENCE, "not finite"),
    ([0.0, 0.5], [(REFERENCE, REFERENCE), REFERENCE], (REFERENCE, REFERENCE), "1 values, the reference 2"),
    (0.5, [REFERENCE], REFERENCE, "grid: 0.5 is not a sequence"),
])
def test_pick_fails_on_missing_or_garbled_input(grid, figures, reference, match) -> None:
    with pytest.raises(MeasureError, match=match):
        ren_timing.pick(grid, figures, reference)


def test_pick_fails_without_a_positive_tolerance() -> None:
    with pytest.raises(MeasureError, match="tolerance"):
        ren_timing.pick(GRID, step(0.0, 0.1), REFERENCE, tolerance=0.0)


# Waveforms

def test_access_of_the_hand_made_case() -> None:
    # REN at 1.5 ns, RSEL from 2.0 to 6.0 ns, REN falls at 6.5 ns; the word line holds 0.70 to
    # 0.71 V, bumps to 0.72 V at 6.1 ns and falls through 0.12 V at 6.267 ns.
    access = ren_timing.read(CASES / "access.txt", 1.2)
    assert access.setup == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert access.hold == pytest.approx(0.5e-9, rel=1e-9, abs=0)
    assert access.peak == pytest.approx(0.72, abs=1e-9)
    assert access.fall_high == pytest.approx(0.72, abs=1e-9)


def pulse(t: np.ndarray, rise: float, fall: float) -> np.ndarray:
    return np.interp(t, [rise - 50e-12, rise + 50e-12, fall - 50e-12, fall + 50e-12], [0.0, 1.2, 1.2, 0.0])


def line(t: np.ndarray, before_fall: float, after_fall: float) -> np.ndarray:
    """A word line that rises with RSEL at 2 ns to 0.7 V, reaches before_fall at 5.9 ns and
    after_fall at 6.1 ns, and is down by 6.4 ns."""
    return np.interp(t, [2.05e-9, 2.3e-9, 5.9e-9, 6.1e-9, 6.4e-9], [0.0, 0.7, before_fall, after_fall, 0.0])


T = np.arange(8001) * 1e-12
RSEL = pulse(T, 2.0e-9, 6.0e-9)


def test_access_edges_of_either_sign() -> None:
    late = ren_timing.access(T, line(T, 0.7, 0.7), pulse(T, 2.3e-9, 5.8e-9), RSEL, 1.2)
    assert late.setup == pytest.approx(-0.3e-9, abs=1e-15)
    assert late.hold == pytest.approx(-0.2e-9, abs=1e-15)
    early = ren_timing.access(T, line(T, 0.7, 0.7), pulse(T, 1.2e-9, 6.7e-9), RSEL, 1.2)
    assert early.setup == pytest.approx(0.8e-9, abs=1e-15)
    assert early.hold == pytest.approx(0.7e-9, abs=1e-15)


def test_access_peaks_of_unequal_bumps_in_both_orders() -> None:
    ren = pulse(T, 1.5e-9, 6.5e-9)
    higher_before = ren_timing.access(T, line(T, 1.05, 0.72), ren, RSEL, 1.2)
    assert higher_before.peak == pytest.approx(1.05, abs=1e-9)
    assert higher_before.fall_high < 1.0
    higher_after = ren_timing.access(T, line(T, 0.72, 1.05), ren, RSEL, 1.2)
    assert higher_after.peak == pytest.approx(1.05, abs=1e-9)
    assert higher_after.fall_high == pytest.approx(1.05, abs=1e-9)


def test_fall_high_counts_from_rsel_half_supply() -> None:
    # RSEL falls slowly, 6.0 to 7.0 ns: through 0.6 V at 6.5 ns, through 0.3 V at 6.75 ns. The word
    # line holds 0.7 V until 6.5 ns and is down at 7.0 ns, so from RSEL's 50 % point its highest
    # level is 0.7 V (0.35 V from the 25 % point).
    rsel = np.interp(T, [1.95e-9, 2.05e-9, 6.0e-9, 7.0e-9], [0.0, 1.2, 1.2, 0.0])
    wl = np.interp(T, [2.05e-9, 2.3e-9, 6.5e-9, 7.0e-9], [0.0, 0.7, 0.7, 0.0])
    access = ren_timing.access(T, wl, pulse(T, 1.5e-9, 7.5e-9), rsel, 1.2)
    assert access.fall_high == pytest.approx(0.7, abs=1e-9)
    assert access.hold == pytest.approx(1.0e-9, abs=1e-15)


def test_fall_ends_at_a_tenth_of_the_supply() -> None:
    # The word line falls to 0.18 V (not through 0.12 V, a tenth of 1.2 V), kicks back to 0.9 V at
    # 6.6 ns and then falls: the fall ends after the kick, which the peak and fall_high both hold.
    wl = np.interp(T, [2.05e-9, 2.3e-9, 5.9e-9, 6.3e-9, 6.6e-9, 6.9e-9], [0.0, 0.7, 0.7, 0.18, 0.9, 0.0])
    access = ren_timing.access(T, wl, pulse(T, 1.5e-9, 6.5e-9), RSEL, 1.2)
    assert access.peak == pytest.approx(0.9, abs=1e-9)
    assert access.fall_high == pytest.approx(0.9, abs=1e-9)


def test_access_fails_when_the_word_line_never_falls() -> None:
    stuck = np.interp(T, [2.05e-9, 2.3e-9], [0.0, 0.7])
    with pytest.raises(MeasureError, match="no fall"):
        ren_timing.access(T, stuck, pulse(T, 1.5e-9, 6.5e-9), RSEL, 1.2)


def test_access_fails_when_ren_never_rises_or_never_falls() -> None:
    with pytest.raises(MeasureError, match="no rise"):
        ren_timing.access(T, line(T, 0.7, 0.7), np.zeros_like(T), RSEL, 1.2)
    held = np.interp(T, [1.45e-9, 1.55e-9], [0.0, 1.2])
    with pytest.raises(MeasureError, match="no fall"):
        ren_timing.access(T, line(T, 0.7, 0.7), held, RSEL, 1.2)


def test_access_fails_on_a_bad_supply_or_a_non_finite_sample() -> None:
    with pytest.raises(MeasureError, match="supply"):
        ren_timing.access(T, line(T, 0.7, 0.7), pulse(T, 1.5e-9, 6.5e-9), RSEL, 0.0)
    broken = line(T, 0.7, 0.7)
    broken[4000] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        ren_timing.access(T, broken, pulse(T, 1.5e-9, 6.5e-9), RSEL, 1.2)


def test_read_fails_on_a_missing_or_garbled_file(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        ren_timing.read(tmp_path / "access.txt", 1.2)
    with pytest.raises(MeasureError, match="line 13: 4 fields, expected 6"):
        ren_timing.read(CASES / "garbled.txt", 1.2)
