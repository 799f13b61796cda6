"""lwl bench post script (libas.measure.lwl_post) on run.log fixtures."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from libas.measure import lwl_post
from libas.measure.snm import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "lwl_post"


def figures(case: str) -> dict[str, float]:
    return dict(lwl_post.figures(CASES / case))


def test_hand_reading_of_the_rising_case() -> None:
    # Peaks 560, 580, 600, 605.01, 606, then 606.5: the last move of 5 mV or more is access 4's.
    done = subprocess.run([sys.executable, "-m", "libas.measure.lwl_post", str(CASES / "rising_past")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["wl_first_mv = 560.00", "wl_steady_mv = 606.50", "accesses_to_steady = 4"]


@pytest.mark.parametrize("case, steady_from", [
    ("rising_past", 4),
    ("rising_under", 3),
    ("falling_past", 4),
    ("falling_under", 3),
])
def test_a_step_of_5_mv_or_more_still_moves(case: str, steady_from: int) -> None:
    assert figures(case)["accesses_to_steady"] == steady_from


def test_a_tt_run_is_steady_from_the_first_access() -> None:
    result = figures("steady")
    assert result == {"wl_first_mv": pytest.approx(589.7469), "wl_steady_mv": pytest.approx(589.2782),
                      "accesses_to_steady": 1}


def test_exactly_5_mv_counts_as_moving() -> None:
    assert lwl_post.accesses_to_steady([600.0, 605.0, 605.0]) == 2
    assert lwl_post.accesses_to_steady([605.0, 600.0, 600.0]) == 2


def test_never_steady_fails() -> None:
    with pytest.raises(MeasureError, match=r"not steady: access 16 peaks at 466.00 mV, -6.00 mV from access 15"):
        lwl_post.figures(CASES / "never_steady")


def test_missing_peak_fails() -> None:
    with pytest.raises(MeasureError, match="no peak for access 7"):
        lwl_post.figures(CASES / "missing_peak")


def test_garbled_peak_fails() -> None:
    with pytest.raises(MeasureError, match=r"wl_peak_7_mv = '5.89x2775e\+02.*' is not a number"):
        lwl_post.figures(CASES / "garbled")


def test_duplicate_peak_fails(tmp_path: Path) -> None:
    text = (CASES / "steady" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text + "wl_peak_3_mv        =  5.892403e+02 at=  4.557500e-08\n")
    with pytest.raises(MeasureError, match="wl_peak_3_mv printed twice"):
        lwl_post.figures(tmp_path)


def test_peak_beyond_the_last_access_fails(tmp_path: Path) -> None:
    text = (CASES / "steady" / "run.log").read_text()
    (tmp_path / "run.log").write_text(text + "wl_peak_17_mv       =  5.892782e+02 at=  1.855750e-07\n")
    with pytest.raises(MeasureError, match="wl_peak_17_mv is outside"):
        lwl_post.figures(tmp_path)


def test_nan_peak_fails(tmp_path: Path) -> None:
    text = (CASES / "steady" / "run.log").read_text().replace("5.892729e+02", "nan")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(MeasureError, match="wl_peak_5_mv = nan is not a finite number"):
        lwl_post.figures(tmp_path)


def test_run_without_wake_figure_fails() -> None:
    with pytest.raises(MeasureError, match="vwl_wake_ns printed 0 times"):
        lwl_post.figures(CASES / "no_wake")


def test_missing_log_fails(tmp_path: Path, capsys) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        lwl_post.figures(tmp_path)
    assert lwl_post.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "run.log: no such file" in captured.err


def test_main_fails_on_a_fallback_operating_point(tmp_path: Path, capsys) -> None:
    text = (CASES / "steady" / "run.log").read_text()
    (tmp_path / "run.log").write_text("Note: Transient op started\n" + text)
    assert lwl_post.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == "" and "did not converge by Newton" in captured.err


def test_main_prints_nothing_the_deck_printed(capsys) -> None:
    assert lwl_post.main([str(CASES / "steady")]) == 0
    out = capsys.readouterr().out
    assert [line.split(" = ")[0] for line in out.splitlines()] == ["wl_first_mv", "wl_steady_mv", "accesses_to_steady"]
