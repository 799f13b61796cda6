"""Tests of the static bench's write half in libas.measure.static_post: V_NBL, V_flip and the margin."""

from __future__ import annotations

import contextlib
import io
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from libas.measure import static_post
from libas.measure.snm import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "snm" / "static"

WRITE_MARGIN_LIMIT_MV = 150.0

# BL from 1.2 V down to -0.6 V in 5 mV steps, as the deck sweeps it
BL = (240 - np.arange(361, dtype=np.float64)) / 200.0


def _write_sweep(path: Path, bl: np.ndarray, q: np.ndarray, qb: np.ndarray) -> Path:
    rows = ("".join(f"{v: .8e} " for v in (a, b, a, c)) for a, b, c in zip(bl, q, qb))
    path.write_text("\n".join(rows) + "\n", encoding="ascii")
    return path


def _step(last_high: int, high: float = 1.0, low: float = -1.0) -> tuple[np.ndarray, np.ndarray]:
    # Q - QB is `high` up to point last_high and `low` after it, around a QB of 0.1 V.
    difference = np.where(np.arange(len(BL)) <= last_high, high, low)
    return 0.1 + difference, np.full(len(BL), 0.1)


def _run_log(folder: Path, bl: str = "-1.5000000000e+02", blb: str = "1.1950000000e+03") -> Path:
    (folder / "run.log").write_text(f"blmon_fall_mv = {bl}\nblbmon_fall_mv = {blb}\n")
    return folder


# Flip voltage

def test_hand_case_in_the_run_folder() -> None:
    # Last held point BL = 0.105 V: Q - QB = 0.6525 - 0.1595 = 0.493 V; next, 0.100 V: 0.01 - 1.19.
    # V_flip = 0.105 - 0.005 x 0.493 / (0.493 + 1.18) = 103.527 mV.
    bl, q, qb = static_post.read_bitline_sweep(CASES / "bitline_sweep.txt")
    assert len(bl) == 361 and bl[0] == 1.2 and bl[-1] == -0.6
    expected = 0.105 - 0.005 * 0.493 / (0.493 + 1.18)
    assert abs(static_post.flip_voltage(bl, q, qb) - expected) < 1e-9


def test_flip_midway_between_points() -> None:
    # Point 239 is BL = 5 mV and point 240 is 0 V; equal and opposite differences meet halfway.
    q, qb = _step(239)
    assert abs(static_post.flip_voltage(BL, q, qb) - 0.0025) < 1e-12


@pytest.mark.parametrize("low", [-1e-6, 0.0])
def test_flip_just_past_a_point(low: float) -> None:
    # Q reaches QB (or dips 1 uV under it) at point 240 and stays below: the flip is at 0 V.
    q, qb = _step(239)
    q[240] = qb[240] + low
    assert abs(static_post.flip_voltage(BL, q, qb) - 0.0) < 1e-7


def test_no_flip_when_q_stays_just_above_qb() -> None:
    # The same dip held 1 uV above QB: no crossing, so no figure.
    q, qb = _step(len(BL) - 1)
    q[240:] = qb[240:] + 1e-6
    with pytest.raises(MeasureError, match="does not fall through QB down to BL = -0.6000 V"):
        static_post.flip_voltage(BL, q, qb)


def test_cell_that_starts_at_q_0_fails() -> None:
    q, qb = _step(239)
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        static_post.flip_voltage(BL, qb, q)
    q[0] = qb[0]
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        static_post.flip_voltage(BL, q, qb)


def test_metastable_start_fails() -> None:
    # Q 1 uV above QB at the start, as a cell left at its metastable point by gmin stepping.
    q, qb = _step(239, high=1e-6)
    with pytest.raises(MeasureError, match="does not hold Q = 1"):
        static_post.flip_voltage(BL, q, qb)


@pytest.mark.parametrize("start, held", [(0.49, False), (0.51, True)])
def test_start_at_half_the_swing(start: float, held: bool) -> None:
    # The start must be at least half of the largest |Q - QB|, here 1.0 V after the flip.
    q, qb = _step(239)
    q[0] = qb[0] + start
    if held:
        assert abs(static_post.flip_voltage(BL, q, qb) - 0.0025) < 1e-12
    else:
        with pytest.raises(MeasureError, match="does not hold Q = 1"):
            static_post.flip_voltage(BL, q, qb)


def test_crossing_back_fails() -> None:
    q, qb = _step(239)
    q[300:] = qb[300:] + 0.5
    with pytest.raises(MeasureError, match="crosses QB 2 times"):
        static_post.flip_voltage(BL, q, qb)


@pytest.mark.parametrize("first, second", [(100, 200), (200, 100)])
def test_flip_is_read_where_q_falls(first: int, second: int) -> None:
    # Two sweeps with the flip at different points, in either order: each gives its own level.
    for last_high in (first, second):
        q, qb = _step(last_high)
        expected = (BL[last_high] + BL[last_high + 1]) / 2
        assert abs(static_post.flip_voltage(BL, q, qb) - expected) < 1e-12


# Reading the sweep file

def test_missing_sweep_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="bitline_sweep.txt: no such file"):
        static_post.read_bitline_sweep(tmp_path / "bitline_sweep.txt")


GOOD = (CASES / "bitline_sweep.txt").read_text(encoding="ascii").splitlines(keepends=True)


def _cut(lines: list[str]) -> str:
    return "".join(lines)


BAD_SWEEPS = [
    ("empty", "", "empty file"),
    ("blank", "\n\n", "empty file"),
    ("garbled", _cut(GOOD[:50] + [GOOD[50].replace("e-01", "e-O1", 1)] + GOOD[51:]),
     "line 51: a field is not a number"),
    ("truncated", _cut(GOOD[:80] + [GOOD[80][:25] + "\n"] + GOOD[81:]), "line 81: 2 fields"),
    ("nan", _cut(GOOD[:10] + [" ".join(GOOD[10].split()[:3]) + " nan\n"] + GOOD[11:]),
     "line 11: a value is not finite"),
    ("columns differ", _cut(GOOD[:20] + [" ".join(GOOD[20].split()[:2] + GOOD[21].split()[2:]) + "\n"]
                            + GOOD[21:]), "line 21: sweep columns differ"),
    ("rising", _cut(list(reversed(GOOD))), "line 2: BL is not falling"),
    ("repeated", _cut(GOOD[:31] + [GOOD[30]] + GOOD[32:]), "line 32: BL is not falling"),
    ("nine points", _cut(GOOD[:9]), "9 points, fewer than 10"),
    ("header", " v-sweep v(qwrite) v-sweep v(qbwrite)\n" + _cut(GOOD), "line 1: a field is not a number"),
]


@pytest.mark.parametrize(("text", "message"), [case[1:] for case in BAD_SWEEPS],
                         ids=[case[0] for case in BAD_SWEEPS])
def test_bad_sweep_fails(tmp_path: Path, text: str, message: str) -> None:
    path = tmp_path / "bitline_sweep.txt"
    path.write_text(text, encoding="ascii")
    with pytest.raises(MeasureError) as info:
        static_post.read_bitline_sweep(path)
    assert str(path) in str(info.value)
    assert message in str(info.value)


# The written bitline

@pytest.mark.parametrize("bl, blb, expected", [
    ("-151.25", "1194.0", -151.25),
    ("1194.0", "-151.25", -151.25),
    ("-151.25", "-151.24", -151.25),
    ("-151.24", "-151.25", -151.25),
])
def test_written_bitline_is_the_lower(tmp_path: Path, bl: str, blb: str, expected: float) -> None:
    assert static_post.written_bitline(_run_log(tmp_path, bl, blb)) == expected


def test_missing_bitline_level_fails(tmp_path: Path) -> None:
    (tmp_path / "run.log").write_text("blmon_fall_mv = -150.0\n")
    with pytest.raises(MeasureError, match="blbmon_fall_mv printed 0 times"):
        static_post.written_bitline(tmp_path)


@pytest.mark.parametrize("garbled", ["nan", "-1.5e+0x", ""])
def test_garbled_bitline_level_fails(tmp_path: Path, garbled: str) -> None:
    with pytest.raises(MeasureError, match="blmon_fall_mv"):
        static_post.written_bitline(_run_log(tmp_path, garbled))


# The margin at its limit

def _post(folder: Path, calls: list | None = None) -> subprocess.CompletedProcess[str]:
    """static_post.main in this process, with the DC analyses replaced by the sweep files that the
    folder holds already (cell_dc.run is tested in tests/test_cell_dc.py)."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = static_post.main([str(folder)], dc=lambda *args: (calls if calls is not None else []).append(args))
    return subprocess.CompletedProcess([], code, out.getvalue(), err.getvalue())


def _folder(tmp_path: Path, v_nbl: str, sweep: tuple[np.ndarray, np.ndarray] | None = None) -> Path:
    for path in CASES.iterdir():
        shutil.copy(path, tmp_path / path.name)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("blmon_fall_mv = -1.5000000000e+02", f"blmon_fall_mv = {v_nbl}"))
    if sweep is not None:
        _write_sweep(tmp_path / "bitline_sweep.txt", BL, *sweep)
    return tmp_path


@pytest.mark.parametrize("v_nbl, margin", [("-147.49", "149.99"), ("-147.51", "150.01")])
def test_margin_straddles_the_limit(tmp_path: Path, v_nbl: str, margin: str) -> None:
    # V_flip is 2.5 mV (flip midway between 5 mV and 0 V), so the margin is 2.5 mV - V_NBL.
    run = _post(_folder(tmp_path, v_nbl, _step(239)))
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert lines[-3:] == [f"v_nbl_mv = {float(v_nbl):.2f}", "v_flip_mv = 2.50", f"write_margin_mv = {margin}"]
    value = float(lines[-1].split("=")[1])
    assert (value >= WRITE_MARGIN_LIMIT_MV) == (float(margin) >= WRITE_MARGIN_LIMIT_MV)


def test_post_prints_six_figures() -> None:
    run = _post(CASES)
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.splitlines()]
    assert names == ["read_snm_mv", "hold_snm_mv", "unassisted_snm_mv", "v_nbl_mv", "v_flip_mv",
                     "write_margin_mv"]
    margin = float(run.stdout.splitlines()[-1].split(" = ")[1])
    assert abs(margin - (1000 * (0.105 - 0.005 * 0.493 / 1.673) + 150.0)) < 0.01


def test_post_without_a_sweep_prints_nothing(tmp_path: Path) -> None:
    folder = _folder(tmp_path, "-1.5000000000e+02")
    (folder / "bitline_sweep.txt").unlink()
    run = _post(folder)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "bitline_sweep.txt: no such file" in run.stderr


def test_post_with_an_unflipped_cell_prints_nothing(tmp_path: Path) -> None:
    run = _post(_folder(tmp_path, "-150.0", _step(len(BL) - 1)))
    assert run.returncode == 1
    assert run.stdout == ""
    assert "does not fall through QB" in run.stderr


def test_post_runs_the_dc_at_the_printed_levels() -> None:
    calls: list = []
    run = _post(CASES, calls)
    assert run.returncode == 0, run.stderr
    # wl_read_mv and wl_write_mv of the case's run.log, in volts
    assert len(calls) == 1 and calls[0][0] == CASES
    assert calls[0][1:] == pytest.approx((0.5930683, 0.5802147), abs=1e-9)


def test_post_without_a_write_level_prints_nothing(tmp_path: Path) -> None:
    folder = _folder(tmp_path, "-1.5000000000e+02")
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(True) if not line.startswith("wl_write_mv")))
    calls: list = []
    run = _post(folder, calls)
    assert run.returncode == 1 and run.stdout == "" and calls == []
    assert "wl_write_mv" in run.stderr


def test_post_whose_dc_fails_prints_nothing(tmp_path: Path) -> None:
    def failing(*args):
        raise MeasureError("cell_dc.log: ngspice exit 1")
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        code = static_post.main([str(_folder(tmp_path, "-150.0"))], dc=failing)
    assert code == 1 and out.getvalue() == ""
    assert "ngspice exit 1" in err.getvalue()
