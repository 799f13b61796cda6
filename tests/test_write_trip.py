"""The write-trip study's figures and its choice (doc/studies/write_trip/sweep.py)."""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("write_trip_sweep", ROOT / "doc" / "studies" / "write_trip" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
# The study's dataclasses look their module up by name while it loads.
sys.modules[spec.name] = sweep
spec.loader.exec_module(sweep)

MeasureError = sweep.MeasureError


def bitline_file(tmp_path: Path, bl: np.ndarray, q: np.ndarray, qb: np.ndarray) -> Path:
    path = tmp_path / "bitline_840.txt"
    path.write_text("".join(f" {b:.8e}  {x:.8e}  {b:.8e}  {y:.8e} \n" for b, x, y in zip(bl, q, qb)))
    return path


def snapping_cell(flip: float) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """A cell that holds Q = 1 down to BL = flip and then drops, on a 1 mV sweep from 1.2 V."""
    bl = np.round(np.arange(1200, -601, -1) * 1e-3, 6)
    q = np.where(bl > flip, 1.2, 0.0)
    qb = np.where(bl > flip, 0.05, 1.2)
    return bl, q, qb


def result(point, corner: str, flip_840: float | None, read: float = 300.0, slope: float = 1.0):
    flips = {level: None if flip_840 is None else flip_840 + slope * (level - 840) for level in sweep.WRITE_LEVELS_MV}
    return sweep.Result(point, corner, flips, read, 450.0, 200.0, 1.5)


# V_flip from a sweep

def test_the_flip_lies_between_the_points_around_the_crossing(tmp_path: Path) -> None:
    bl, q, qb = snapping_cell(-0.0404)
    flip = sweep.flip_voltage(*sweep.read_sweep(bitline_file(tmp_path, bl, q, qb)))
    assert -0.041 <= flip <= -0.040


def test_a_cell_that_holds_to_the_end_gives_no_flip(tmp_path: Path) -> None:
    bl, q, qb = snapping_cell(-0.7)
    assert sweep.flip_voltage(*sweep.read_sweep(bitline_file(tmp_path, bl, q, qb))) is None


def test_a_cell_that_starts_at_q_0_fails() -> None:
    bl, q, qb = snapping_cell(-0.04)
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        sweep.flip_voltage(bl, qb, q)


def test_a_start_just_under_half_the_supply_fails() -> None:
    bl, q, qb = snapping_cell(-0.04)
    q = q.copy()
    q[0] = qb[0] + 0.5 * bl[0] - 1e-6
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        sweep.flip_voltage(bl, q, qb)


def test_a_crossing_back_fails() -> None:
    bl, q, qb = snapping_cell(0.2)
    q = np.where(bl < -0.3, 1.2, q)
    qb = np.where(bl < -0.3, 0.0, qb)
    with pytest.raises(MeasureError, match="crosses QB 2 times"):
        sweep.flip_voltage(bl, q, qb)


def test_a_missing_sweep_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        sweep.read_sweep(tmp_path / "bitline_840.txt")


@pytest.mark.parametrize("text", [
    "",
    " 1.2 1.2 1.2 0.0\n" * 3,
    " 1.2 1.2 1.2\n" * 12,
    " 1.2 1.2 1.2 nan\n" * 12,
    " 1.2 1.2 1.2 x\n" * 12,
    " 1.2 1.2 1.1 0.0\n" * 12,
    "".join(f" {1.2 - 0.001 * (i % 6):.3f} 1.2 {1.2 - 0.001 * (i % 6):.3f} 0.0\n" for i in range(12)),
])
def test_a_short_or_garbled_sweep_fails(tmp_path: Path, text: str) -> None:
    path = tmp_path / "bitline_840.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        sweep.read_sweep(path)


# Worst corner, level and choice

def test_the_flip_between_levels_is_interpolated_and_below_them_extrapolated() -> None:
    point = sweep.Point(0.2, 0.13)
    r = result(point, "tt", -20.0, slope=1.0)
    assert sweep.flip_at(r, 820.0) == pytest.approx(-40.0)
    assert sweep.flip_at(r, 780.0) == pytest.approx(-80.0)


@pytest.mark.parametrize("flips", [(-10.0, -45.0), (-45.0, -10.0)])
def test_the_worst_flip_is_the_lowest_in_either_order(flips: tuple[float, float]) -> None:
    point = sweep.Point(0.2, 0.13)
    results = [result(point, corner, flip) for corner, flip in zip(("tt", "sf_cold"), flips)]
    assert sweep.worst_flip(results) == pytest.approx(-45.0)
    assert not sweep.meets(results)


def test_a_corner_without_a_flip_is_the_worst() -> None:
    point = sweep.Point(0.2, 0.13)
    results = [result(point, "tt", 50.0), result(point, "sf_cold", None)]
    assert sweep.worst_flip(results) is None
    assert not sweep.meets(results)


def test_no_results_fail() -> None:
    with pytest.raises(ValueError):
        sweep.worst_flip([])


def test_the_choice_holds_just_at_its_floors_and_not_past_them() -> None:
    point = sweep.Point(0.2, 0.13)
    assert sweep.meets([result(point, "tt", sweep.FLIP_FLOOR_MV, read=sweep.READ_SNM_FLOOR_MV)])
    assert not sweep.meets([result(point, "tt", sweep.FLIP_FLOOR_MV - 0.1)])
    assert not sweep.meets([result(point, "tt", 0.0, read=sweep.READ_SNM_FLOOR_MV - 0.1)])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_smallest_passing_area_comes_first_in_either_order(reverse: bool) -> None:
    small, large, failing = sweep.Point(0.4, 0.13), sweep.Point(0.2, 0.35), sweep.Point(0.3, 0.13)
    by_point = {small: [result(small, "tt", -10.0)], large: [result(large, "tt", 40.0)],
                failing: [result(failing, "tt", -60.0)]}
    if reverse:
        by_point = dict(reversed(list(by_point.items())))
    areas = {small: 11.0, large: 12.9, failing: 10.0}
    assert sweep.ranked(by_point, areas) == [small, large]


@pytest.mark.parametrize("reverse", [False, True])
def test_equal_areas_go_to_the_higher_worst_flip_in_either_order(reverse: bool) -> None:
    first, second = sweep.Point(0.2, 0.13), sweep.Point(0.25, 0.13)
    by_point = {first: [result(first, "tt", -30.0)], second: [result(second, "tt", -5.0)]}
    if reverse:
        by_point = dict(reversed(list(by_point.items())))
    assert sweep.ranked(by_point, {first: 11.424, second: 11.424}) == [second, first]


def test_a_point_judged_at_its_own_lower_level_can_fail() -> None:
    point = sweep.Point(0.4, 0.13)
    by_point = {point: [result(point, "tt", -10.0)]}
    assert sweep.ranked(by_point, {point: 11.0}) == [point]
    assert sweep.ranked(by_point, {point: 11.0}, {point: 800.0}) == []


def test_a_heavier_word_line_lowers_the_own_level() -> None:
    today, wide = sweep.Point(0.2, 0.13), sweep.Point(0.4, 0.13)
    by_point = {today: [sweep.Result(today, "tt", {}, 0.0, 0.0, 0.0, 1.5)],
                wide: [sweep.Result(wide, "tt", {}, 0.0, 0.0, 0.0, 1.9)]}
    levels = sweep.own_levels(by_point, today, 1.2)
    expected = 1.2 * 60 / (60 + 28.6 + 16 * 0.4) - 1.2 * 60 / (60 + 28.6)
    assert levels[today] == pytest.approx(840.0)
    assert levels[wide] == pytest.approx(840.0 + 1000 * expected)


def test_an_error_line_in_the_log_voids_the_run(tmp_path: Path) -> None:
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nError: &supply: no such variable.\n")
    with pytest.raises(sweep.sim.SimError, match="line 2"):
        sweep.check_log(log)
    log.write_text("Circuit: x\ncell_wl_ff = 1.5\n")
    sweep.check_log(log)
