"""Tests of the SNM calculator (libas.measure.snm) and the static bench's post script."""

from __future__ import annotations

import contextlib
import importlib.util
import io
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from libas.measure import static_post
from libas.measure.snm import (
    Butterfly,
    MeasureError,
    lobe_sides,
    read_butterfly,
    snm,
    square_search_sides,
    square_search_snm,
)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "snm"
MV = 1e-3

# The specification's read-SNM limit, which the two limit cases straddle.
READ_SNM_LIMIT_V = 0.120

# Hand derivation of tests/cases/snm/hand_steps.txt. Plane: x = Q, y = QB, volts.
#
# Curve 1 (column 1), y = f(x): 1.2 for x <= 0.500, 0.150 for x >= 0.505, a straight ramp
#   between; the ramp falls K1 = (1.2 - 0.150) / 0.005 = 210 V/V.
# Curve 2 (column 3), x = g(y): 1.2 for y <= 0.600, 0.100 for y >= 0.605, a straight ramp
#   between; the ramp falls K2 = (1.2 - 0.100) / 0.005 = 220 V/V.
#
# Left lobe (upper left, Q low): curve 2 bounds it on the left (x = 0.100) and below (its ramp,
#   y = 0.600 to 0.605); curve 1 above (y = 1.2) and on the right (its ramp, x = 0.500 to 0.505).
#   Without the ramps it is a 0.400 wide (0.100 to 0.500) by 0.595 tall (0.605 to 1.2) box, so
#   the width limits and 0.195 of height is spare. The square sits with its lower-left corner
#   on curve 2's corner (0.100, 0.605); its upper-right corner can go t past x = 0.500 onto curve
#   1's ramp, where curve 1 is at 1.2 - 210 t. Side 0.400 + t, top 0.605 + 0.400 + t:
#       1.005 + t = 1.2 - 210 t  ->  t = 0.195 / 211 = 0.924 mV,  side 400.924 mV.
#   Sliding the lower-left corner down curve 2's ramp by u moves it right by 220 u, which costs
#   more than the u it gains; sliding it up only takes height away. So 400.924 mV is the largest.
# Right lobe (lower right, Q high): curve 1 bounds it below (y = 0.150) and on the left (its
#   ramp); curve 2 on the right (x = 1.2) and above (its ramp, y = 0.600 to 0.605). The box is
#   0.695 wide (0.505 to 1.2) by 0.450 tall (0.150 to 0.600): the height limits, 0.245 of width
#   spare. Lower-left corner at (0.505, 0.150); the upper-right corner climbs v above y = 0.600
#   onto curve 2's ramp, where curve 2 is at x = 1.2 - 220 v. Side 0.450 + v, right edge
#   0.505 + 0.450 + v:
#       0.955 + v = 1.2 - 220 v  ->  v = 0.245 / 221 = 1.109 mV,  side 451.109 mV.
# SNM = 400.924 mV, the left lobe.
HAND_RIGHT_V = 0.450 + 0.245 / 221
HAND_LEFT_V = 0.400 + 0.195 / 211


def test_case_files_match_generator(tmp_path: Path) -> None:
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    assert spec is not None and spec.loader is not None
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    written = module.write_cases(tmp_path)
    assert written, "the generator wrote no file"
    for path in written:
        name = path.relative_to(tmp_path)
        committed = CASES / name
        assert committed.read_bytes() == path.read_bytes(), f"{committed} differs from the generator"


def test_reads_ngspice_wrdata_output(tmp_path: Path) -> None:
    # The reader is checked against the writer itself: a DC sweep of two made-up inverter nodes
    # with different curves, so that a swap of columns 1 and 3 shows. At the default reltol of
    # 1e-3 ngspice leaves node voltages up to about 1 mV off the expressions; the tighter
    # tolerances let the values be compared to 0.1 uV.
    deck = tmp_path / "wrdata.cir"
    deck.write_text(
        "wrdata layout of two made-up inverter nodes, DC sweep of s from 0 V to 1.2 V\n"
        "vs s 0 0\n"
        "bqb qb_a 0 v = 0.1 + 0.55 * (1 - tanh(8 * (v(s) - 0.5)))\n"
        "bq q_b 0 v = 0.6 * (1 - tanh(4 * (v(s) - 0.6)))\n"
        ".options reltol=1e-6 vntol=1e-9\n"
        ".control\n"
        "dc vs 0 1.2 0.01\n"
        f"wrdata {tmp_path / 'butterfly.txt'} v(qb_a) v(q_b)\n"
        ".endc\n"
        ".end\n",
        encoding="ascii",
    )
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    b = read_butterfly(tmp_path / "butterfly.txt")
    s = np.arange(121) / 100.0
    np.testing.assert_allclose(b.s, s, atol=1e-9)
    np.testing.assert_allclose(b.qb_of_q, 0.1 + 0.55 * (1 - np.tanh(8 * (s - 0.5))), atol=1e-7)
    np.testing.assert_allclose(b.q_of_qb, 0.6 * (1 - np.tanh(4 * (s - 0.6))), atol=1e-7)


def test_hand_case_both_methods() -> None:
    b = read_butterfly(CASES / "hand_steps.txt")
    right, left = lobe_sides(b)
    assert abs(right - HAND_RIGHT_V) < 2 * MV
    assert abs(left - HAND_LEFT_V) < 2 * MV
    assert abs(snm(b) - HAND_LEFT_V) < 2 * MV
    assert abs(square_search_snm(b) - HAND_LEFT_V) < 2 * MV
    # The rotation refines its best line, so it meets the hand figure far closer than 2 mV.
    assert abs(right - HAND_RIGHT_V) < 0.01 * MV
    assert abs(left - HAND_LEFT_V) < 0.01 * MV


def test_hand_case_moved_off_ground_both_methods() -> None:
    # The hand case with every level 0.3 V higher (a sweep of 0.3 V to 1.5 V): a square's side
    # does not depend on where the axes start, so both methods give the hand figures again.
    b = read_butterfly(CASES / "hand_steps.txt")
    moved = Butterfly(b.s + 0.3, b.qb_of_q + 0.3, b.q_of_qb + 0.3)
    right, left = lobe_sides(moved)
    assert abs(right - HAND_RIGHT_V) < 0.01 * MV
    assert abs(left - HAND_LEFT_V) < 0.01 * MV
    search_right, search_left = square_search_sides(moved)
    assert abs(search_right - HAND_RIGHT_V) < 2 * MV
    assert abs(search_left - HAND_LEFT_V) < 2 * MV
    # The search's grid spans the sweep, so it moves with the levels and finds the same squares.
    unmoved_right, unmoved_left = square_search_sides(b)
    assert abs(search_right - unmoved_right) < 0.01 * MV
    assert abs(search_left - unmoved_left) < 0.01 * MV


@pytest.mark.parametrize(
    ("case", "right_v", "left_v"),
    [("hand_steps", HAND_RIGHT_V, HAND_LEFT_V), ("hand_steps_swapped", HAND_LEFT_V, HAND_RIGHT_V)],
    ids=["hand_steps", "hand_steps_swapped"],
)
def test_lobes_closed_past_the_ends_of_a_short_sweep(case: str, right_v: float, left_v: float) -> None:
    # Cut the hand case to 0.200 V .. 0.605 V. Both stable points now lie past the ends of the
    # sweep, and the sweep stops on the last point of the later ramp (0.600 V to 0.605 V), so one
    # curve still switches in its last segment. The flat extension rebuilds exactly the curves of
    # the full sweep, and the hand figures must hold in either order of the curves.
    b = read_butterfly(CASES / f"{case}.txt")
    keep = (b.s > 0.200 - 1e-9) & (b.s < 0.605 + 1e-9)
    short = Butterfly(b.s[keep], b.qb_of_q[keep], b.q_of_qb[keep])
    assert short.s[0] > 0.0 and short.s[-1] < 1.2
    right, left = lobe_sides(short)
    assert abs(right - right_v) < 0.01 * MV
    assert abs(left - left_v) < 0.01 * MV


@pytest.mark.parametrize("case", ["hand_steps", "tanh_unequal"])
def test_smaller_lobe_picked_in_either_order(case: str) -> None:
    b = read_butterfly(CASES / f"{case}.txt")
    swapped = read_butterfly(CASES / f"{case}_swapped.txt")
    right, left = lobe_sides(b)
    right_s, left_s = lobe_sides(swapped)
    # Curve 1 switches lower than curve 2, so the left lobe (Q low) is the smaller one.
    assert left < right - 10 * MV
    # Exchanging the curves mirrors the plane about y = x and exchanges the lobes.
    assert abs(right_s - left) < 0.01 * MV
    assert abs(left_s - right) < 0.01 * MV
    assert snm(b) == left
    assert snm(swapped) == right_s
    assert abs(snm(b) - snm(swapped)) < 0.01 * MV


@pytest.mark.parametrize(("case", "built_v"), [("limit_121mv", 0.121), ("limit_119mv", 0.119)])
def test_read_snm_limit_straddled(case: str, built_v: float) -> None:
    # The generator solves the hand formula of the left lobe, w + (0.595 - w) / 211 with w the
    # 0.500 V switching point less curve 2's low rail, for the built side; the right lobe stays
    # near 451 mV.
    value = snm(read_butterfly(CASES / f"{case}.txt"))
    assert abs(value - built_v) < 0.05 * MV
    if built_v > READ_SNM_LIMIT_V:
        assert value > READ_SNM_LIMIT_V
    else:
        assert value < READ_SNM_LIMIT_V


def test_monostable_has_no_lobe() -> None:
    # Curve 2's low rail (0.550 V) lies right of curve 1's switching point (0.500 V): the curves
    # cross once, at (1.2 V, 0.150 V), and the Q-low lobe is gone. One crossing encloses no
    # region, so the Q-high side is 0.0 as well.
    b = read_butterfly(CASES / "monostable.txt")
    right, left = lobe_sides(b)
    assert left == 0.0
    assert right == 0.0
    assert snm(b) == 0.0
    assert square_search_sides(b)[1] == 0.0


def test_fewest_lines() -> None:
    # Three lines are the fewest the search takes, and they never see a lobe. The two ends of the
    # grid lie in the open regions beyond the stable points, where the gaps have opposite signs,
    # and three lines then hold a single crossing.
    b = read_butterfly(CASES / "monostable.txt")
    mirrored = Butterfly(b.s, b.q_of_qb, b.qb_of_q)
    assert lobe_sides(b, 3) == (0.0, 0.0)
    assert lobe_sides(mirrored, 3) == (0.0, 0.0)
    with pytest.raises(ValueError, match="at least 3"):
        lobe_sides(b, 2)


BAD_FILES = [
    ("empty.txt", "empty file"),
    ("blank_lines.txt", "empty file"),
    ("truncated_line.txt", "line 58: 2 fields"),
    ("garbled_field.txt", "line 81: column 0 is not a number"),
    ("three_columns.txt", "line 1: 3 fields"),
    ("header.txt", "line 1: column 0 is not a number"),
    ("repeated_point.txt", "line 102: sweep is not strictly increasing"),
    ("descending.txt", "line 2: sweep is not strictly increasing"),
    ("nan.txt", "line 41: column 3 is 'nan'"),
    ("sweep_columns_differ.txt", "line 121: sweep columns differ"),
    ("nine_points.txt", "9 points, fewer than 10"),
    ("rising_curve.txt", "line 2: curve 2"),
]


@pytest.mark.parametrize(("name", "message"), BAD_FILES)
def test_bad_file_raises(name: str, message: str) -> None:
    path = CASES / "bad" / name
    assert path.is_file(), f"case file {path} is missing"
    with pytest.raises(MeasureError) as info:
        read_butterfly(path)
    assert str(path) in str(info.value)
    assert message in str(info.value)


def test_missing_file_raises(tmp_path: Path) -> None:
    path = tmp_path / "butterfly_read.txt"
    with pytest.raises(MeasureError, match="no such file") as info:
        read_butterfly(path)
    assert str(path) in str(info.value)


def test_butterfly_checks_arrays() -> None:
    s = np.linspace(0.0, 1.2, 20)
    falling = 1.2 - s
    with pytest.raises(MeasureError, match="not finite"):
        Butterfly(s, np.where(s > 0.5, np.nan, falling), falling)
    with pytest.raises(MeasureError, match="differ in length"):
        Butterfly(s, falling[:-1], falling)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        Butterfly(s[::-1], falling, falling)


def test_comparison_catches_diagonal_and_swapped_lobe() -> None:
    b = read_butterfly(CASES / "tanh_unequal.txt")
    tolerance = 3 * MV
    side = snm(b)
    search = square_search_snm(b)
    assert abs(side - search) < tolerance
    # The comparison must be able to fail: the usual mistakes miss the search by more than the
    # tolerance. The diagonal for the side, the side scaled by sqrt(2)/2, the larger lobe:
    assert abs(side * math.sqrt(2.0) - search) > tolerance
    assert abs(side * math.sqrt(2.0) / 2.0 - search) > tolerance
    assert abs(max(lobe_sides(b)) - search) > tolerance
    assert max(lobe_sides(b)) - min(lobe_sides(b)) > 10 * MV


def _post(folder: Path | None, env_dir: str | None) -> subprocess.CompletedProcess[str]:
    """static_post.main in this process, given the folder or SIGNOFF_DIR, with the DC analyses
    replaced by the butterflies that the folder holds already (cell_dc is tested in
    tests/test_cell_dc.py)."""
    saved = os.environ.pop("SIGNOFF_DIR", None)
    if env_dir is not None:
        os.environ["SIGNOFF_DIR"] = env_dir
    out, err = io.StringIO(), io.StringIO()
    try:
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = static_post.main([str(folder)] if folder else [], dc=lambda *args: None)
    finally:
        os.environ.pop("SIGNOFF_DIR", None)
        if saved is not None:
            os.environ["SIGNOFF_DIR"] = saved
    return subprocess.CompletedProcess([], code, out.getvalue(), err.getvalue())


def test_static_post_prints_the_three_snms_first() -> None:
    folder = CASES / "static"
    expected = [
        f"{name}_snm_mv = {1000.0 * snm(read_butterfly(folder / f'butterfly_{name}.txt')):.2f}"
        for name in ("read", "hold", "unassisted")
    ]
    for run in (_post(folder, None), _post(None, str(folder))):
        assert run.returncode == 0, run.stderr
        lines = run.stdout.splitlines()
        assert lines[:3] == expected
        for line in lines:
            assert re.fullmatch(r"(read_snm|hold_snm|unassisted_snm|v_nbl|v_flip|write_margin)_mv = -?\d+\.\d\d",
                                line)


def test_static_post_fails_on_missing_file(tmp_path: Path) -> None:
    for name in ("run.log", "butterfly_read.txt", "butterfly_hold.txt"):
        shutil.copy(CASES / "static" / name, tmp_path / name)
    run = _post(tmp_path, None)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "butterfly_unassisted.txt: no such file" in run.stderr


def test_static_post_fails_without_folder() -> None:
    run = _post(None, None)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "SIGNOFF_DIR" in run.stderr


# Read level against the patterns' levels

def _levels_log(folder: Path, all0: str, all1: str, alt: str, read: str) -> Path:
    lines = [f"wl_read_all0_mv = {all0}", f"wl_read_all1_mv = {all1}", f"wl_read_alt_mv = {alt}",
             f"wl_read_mv = {read}"]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


@pytest.mark.parametrize("all0, all1, alt", [
    ("5.9306830000e+02", "5.9306180000e+02", "5.9306480000e+02"),
    ("5.9306180000e+02", "5.9306830000e+02", "5.9306480000e+02"),
    ("5.9306180000e+02", "5.9306480000e+02", "5.9306830000e+02"),
])
def test_read_level_is_the_highest_pattern(tmp_path: Path, all0: str, all1: str, alt: str) -> None:
    static_post.check_read_level(_levels_log(tmp_path, all0, all1, alt, "5.9306830000e+02"))


@pytest.mark.parametrize("all0, all1", [("601.42", "589.85"), ("589.85", "601.42")])
def test_read_level_at_the_lower_pattern_fails(tmp_path: Path, all0: str, all1: str) -> None:
    with pytest.raises(MeasureError, match="not the highest pattern level"):
        static_post.check_read_level(_levels_log(tmp_path, all0, all1, "500.0", "589.85"))


@pytest.mark.parametrize("all0, all1, alt", [
    ("601.42", "601.42", "589.85"),
    ("589.85", "601.42", "601.42"),
    ("601.42", "601.42", "601.42"),
])
def test_read_level_on_a_tie(tmp_path: Path, all0: str, all1: str, alt: str) -> None:
    static_post.check_read_level(_levels_log(tmp_path, all0, all1, alt, "601.42"))


@pytest.mark.parametrize("read", ["601.41", "601.43"])
def test_read_level_just_off_the_highest_fails(tmp_path: Path, read: str) -> None:
    with pytest.raises(MeasureError, match="not the highest pattern level"):
        static_post.check_read_level(_levels_log(tmp_path, "601.42", "589.85", "595.0", read))


def test_missing_pattern_level_fails(tmp_path: Path) -> None:
    _levels_log(tmp_path, "601.42", "589.85", "595.0", "601.42")
    text = (tmp_path / "run.log").read_text().replace("wl_read_alt_mv = 595.0\n", "")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="wl_read_alt_mv printed 0 times"):
        static_post.check_read_level(tmp_path)


def test_read_level_printed_twice_fails(tmp_path: Path) -> None:
    _levels_log(tmp_path, "601.42", "589.85", "595.0", "601.42")
    with (tmp_path / "run.log").open("a") as log:
        log.write("wl_read_mv = 601.42\n")
    with pytest.raises(MeasureError, match="wl_read_mv printed 2 times"):
        static_post.check_read_level(tmp_path)


@pytest.mark.parametrize("garbled", ["nan", "inf", "6.0141910000e+0x", "-"])
def test_garbled_level_fails(tmp_path: Path, garbled: str) -> None:
    with pytest.raises(MeasureError, match="wl_read_all1_mv"):
        static_post.check_read_level(_levels_log(tmp_path, "601.42", garbled, "595.0", "601.42"))


def test_static_post_refuses_a_wrong_read_level(tmp_path: Path) -> None:
    for path in (CASES / "static").iterdir():
        shutil.copy(path, tmp_path / path.name)
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("wl_read_mv = 5.9306830000e+02", "wl_read_mv = 5.9306180000e+02"))
    run = _post(tmp_path, None)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "not the highest pattern level, wl_read_all0_mv" in run.stderr
