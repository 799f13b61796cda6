"""The derivation of the word line's lower bound (doc/studies/wl_limits/derive.py)."""

from __future__ import annotations

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("derive", ROOT / "doc" / "studies" / "wl_limits" / "derive.py")
derive = importlib.util.module_from_spec(spec)
spec.loader.exec_module(derive)


def sweep(tmp_path: Path, text: str) -> Path:
    (tmp_path / "read_current.txt").write_text(text)
    return tmp_path


def test_level_interpolates_between_the_points_around_the_current(tmp_path: Path) -> None:
    folder = sweep(tmp_path, "0.50 0.4e-6\n0.51 0.6e-6\n0.52 0.9e-6\n")
    assert derive.level_for(folder, 0.5e-6) == pytest.approx(0.505, abs=1e-12)
    assert derive.level_for(folder, 0.9e-6) == pytest.approx(0.52, abs=1e-12)


def test_a_current_just_past_the_sweep_fails(tmp_path: Path) -> None:
    folder = sweep(tmp_path, "0.50 0.4e-6\n0.51 0.6e-6\n")
    with pytest.raises(SystemExit, match="never reaches"):
        derive.level_for(folder, 0.6e-6 * 1.001)


@pytest.mark.parametrize("text", ["", "0.50 0.4e-6\n", "0.50 0.4e-6 1\n0.51 0.6e-6 1\n", "0.50 x\n0.51 0.6e-6\n"])
def test_an_empty_short_or_garbled_sweep_fails(tmp_path: Path, text: str) -> None:
    with pytest.raises((SystemExit, ValueError)):
        derive.level_for(sweep(tmp_path, text), 0.5e-6)


def test_a_missing_sweep_fails(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        derive.level_for(tmp_path, 0.5e-6)


@pytest.mark.parametrize("levels", [[0.5534, 0.4747], [0.4747, 0.5534]])
def test_the_bound_is_the_highest_level_in_either_order(levels: list[float]) -> None:
    assert derive.lower_bound(levels) == pytest.approx(0.56)


def test_the_bound_rounds_up_only_past_a_10_mv_step() -> None:
    assert derive.lower_bound([0.55]) == pytest.approx(0.55)
    assert derive.lower_bound([0.5501]) == pytest.approx(0.56)


@pytest.mark.parametrize("levels", [[], [float("nan")]])
def test_no_usable_level_fails(levels: list[float]) -> None:
    with pytest.raises(SystemExit):
        derive.lower_bound(levels)
