"""Tests of the CI budget study's comparison (doc/studies/ci_budget/run.py)."""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("ci_budget", ROOT / "doc" / "studies" / "ci_budget" / "run.py")
study = importlib.util.module_from_spec(_spec)
sys.modules["ci_budget"] = study
_spec.loader.exec_module(study)


def test_forced_deck_of_each_bench() -> None:
    for bench in ("static", "lwl"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        forced = study.forced_deck(text, bench)
        assert "trtol=" not in forced
        assert all(line.endswith(" 0 10p") for line in forced.splitlines() if line.startswith("tran "))
        assert forced.count("\ntran ") == text.count("\ntran ")
        assert ".options\n" not in forced


def test_deck_without_step_control_fails() -> None:
    with pytest.raises(study.StudyError, match="no `tran STEP STOP 0 MAX` line"):
        study.forced_deck("* x\ntran 10p 5n\n.end\n", "x")
    with pytest.raises(study.StudyError, match="no trtol=1"):
        study.forced_deck("* x\ntran 10p 5n 0 50p\n.end\n", "x")


def test_parse_the_figure_line() -> None:
    out = "static tt: wl_all0=0.78541, read_snm_mv=368.91, v_flip_mv=43.19\nrow read_snm, met\n"
    assert study.parse(out, "static", "tt") == {"wl_all0": 0.78541, "read_snm_mv": 368.91, "v_flip_mv": 43.19}


@pytest.mark.parametrize("out, message", [
    ("", "printed 0 figure lines"),
    ("static tt: a_mv=1\nstatic tt: a_mv=2\n", "printed 2 figure lines"),
    ("static tt: a_mv=nan1\n", "is not name=number"),
    ("static sf_cold: a_mv=1\n", "printed 0 figure lines"),
])
def test_garbled_output_fails(out: str, message: str) -> None:
    with pytest.raises(study.StudyError, match=message):
        study.parse(out, "static", "tt")


@pytest.mark.parametrize("change, within", [(1.99, True), (2.01, False), (-2.01, False)])
def test_levels_just_inside_and_past_2_mv(change: float, within: bool) -> None:
    rows = study.compare({"x_mv": 100.0 + change}, {"x_mv": 100.0})
    assert rows[0][4] is within


@pytest.mark.parametrize("change, within", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_times_just_inside_and_past_10_ps(change: float, within: bool) -> None:
    rows = study.compare({"t_ns": 1.0 + change}, {"t_ns": 1.0})
    assert rows[0][4] is within


@pytest.mark.parametrize("change, within", [(9.9e-12, True), (10.1e-12, False)])
def test_times_in_seconds_compared_in_ns(change: float, within: bool) -> None:
    rows = study.compare({"t_wl_fall": 15.7e-9 + change}, {"t_wl_fall": 15.7e-9})
    assert rows[0][1] == pytest.approx(15.7 + change * 1e9) and rows[0][4] is within


def test_volts_are_not_compared_and_a_missing_figure_fails() -> None:
    assert [row[0] for row in study.compare({"a": 1.0, "b_mv": 1.0}, {"a": 9.0, "b_mv": 1.0})] == ["b_mv"]
    with pytest.raises(study.StudyError, match="not in the run"):
        study.compare({}, {"b_mv": 1.0})
    with pytest.raises(study.StudyError, match="no figure in mV or ns"):
        study.compare({"a": 1.0}, {"a": 1.0})


@pytest.mark.parametrize("first, second", [(-1.5, 0.5), (0.5, -1.5)])
def test_largest_change_in_both_orders(first: float, second: float) -> None:
    rows = study.compare({"a_mv": first, "b_mv": second, "c_ns": 0.002}, {"a_mv": 0.0, "b_mv": 0.0, "c_ns": 0.0})
    name, change = study.largest(rows, "mV")
    assert change == -1.5 and name == ("a_mv" if first == -1.5 else "b_mv")
    assert study.largest(rows, "ns") == ("c_ns", 0.002)
