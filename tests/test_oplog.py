"""Tests of the operating-point check of a bench log (libas.measure.oplog) and its use in the
static bench's post script."""

from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from libas.measure import oplog
from libas.measure.snm import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


def test_clean_log_passes() -> None:
    oplog.check(CASES / "oplog" / "clean")


def test_fallback_log_fails_naming_the_line() -> None:
    with pytest.raises(MeasureError, match=r"line 10: .*source stepping failed"):
        oplog.check(CASES / "oplog" / "fallback")


def test_only_the_pseudo_transient_line_fails(tmp_path: Path) -> None:
    (tmp_path / "run.log").write_text("Note: Transient op started\n")
    with pytest.raises(MeasureError, match="line 1"):
        oplog.check(tmp_path)


def test_empty_log_fails() -> None:
    with pytest.raises(MeasureError, match="empty"):
        oplog.check(CASES / "oplog" / "empty")


def test_missing_log_fails(tmp_path: Path) -> None:
    with pytest.raises(MeasureError, match="no such file"):
        oplog.check(tmp_path)


def test_run_folder_from_one_argument_or_the_environment(monkeypatch: pytest.MonkeyPatch) -> None:
    folder = CASES / "oplog" / "clean"
    assert oplog.run_dir([str(folder)]) == folder
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert oplog.run_dir([]) == folder


def test_two_arguments_fail() -> None:
    folder = str(CASES / "oplog" / "clean")
    with pytest.raises(MeasureError, match="2 arguments given"):
        oplog.run_dir([folder, folder])


def test_missing_run_folder_fails(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    with pytest.raises(MeasureError, match="not a folder"):
        oplog.run_dir([str(tmp_path / "none")])
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="no run folder"):
        oplog.run_dir([])


def _post(module: str, folder: Path) -> subprocess.CompletedProcess:
    # Run from this checkout with its own libas first on the path. From any other folder the
    # interpreter would take the libas of its editable install, which may be another checkout.
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", module, str(folder)], capture_output=True, text=True,
                          env=env, cwd=ROOT, timeout=60)


def test_oplog_command_prints_its_figure() -> None:
    done = _post("libas.measure.oplog", CASES / "oplog" / "clean")
    assert done.returncode == 0 and done.stdout == "op_newton = 1\n"


def test_static_post_refuses_a_fallback_op(tmp_path: Path) -> None:
    for path in (CASES / "snm" / "static").iterdir():
        shutil.copy(path, tmp_path / path.name)
    shutil.copy(CASES / "oplog" / "fallback" / "run.log", tmp_path / "run.log")
    done = _post("libas.measure.static_post", tmp_path)
    assert done.returncode == 1 and done.stdout == "" and "did not converge" in done.stderr


def test_garbled_log_fails() -> None:
    # An error line and nothing else: no operating point was solved
    with pytest.raises(MeasureError, match="no finished operating point"):
        oplog.check(CASES / "oplog" / "garbled")


def test_garbled_log_fails_from_the_command_line() -> None:
    assert oplog.main([str(CASES / "oplog" / "garbled")]) == 1


@pytest.mark.parametrize("text, finished", [
    ("Initial Transient Solution\n", True),
    ("No. of Data Rows : 381\n", True),
    ("Initial Transient Solution was not reached\n", False),
    ("No. of Data Rows : \n", False),
    ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n", False),
])
def test_finished_operating_point_is_recognised(tmp_path: Path, text: str, finished: bool) -> None:
    (tmp_path / "run.log").write_text("Circuit: * case\n" + text)
    if finished:
        oplog.check(tmp_path)
    else:
        with pytest.raises(MeasureError, match="no finished operating point"):
            oplog.check(tmp_path)
