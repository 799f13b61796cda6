"""The step-control comparison of doc/studies/rw (step.py) on logs written here."""

from __future__ import annotations

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "studies" / "rw" / "step.py"


def log(root: Path, step: str, corner: str, text: str) -> None:
    folder = root / step / "rw" / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def run(root: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), str(root)], capture_output=True, text=True)


def test_differences_by_hand_in_both_orders(tmp_path: Path) -> None:
    log(tmp_path, "50", "tt", "nbl_mv = -100.0\n")
    log(tmp_path, "200", "tt", "nbl_mv = -98.5\n")
    log(tmp_path, "10", "tt", "nbl_mv = -101.0\n")
    log(tmp_path, "50", "fs_hot", "nbl_mv = -90.0\n")
    log(tmp_path, "200", "fs_hot", "nbl_mv = -92.0\n")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "rw tt nbl_mv: 50p -100.0000, 200p-50p +1.5000, 10p-50p -1.0000, 200p-10p +2.5000" in done.stdout
    assert "rw fs_hot nbl_mv: 50p -90.0000, 200p-50p -2.0000" in done.stdout


def test_a_missing_200_ps_log_fails(tmp_path: Path) -> None:
    log(tmp_path, "50", "tt", "nbl_mv = -100.0\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "no such file" in done.stderr


def test_a_log_without_figures_fails(tmp_path: Path) -> None:
    log(tmp_path, "50", "tt", "nbl_mv = -100.0\n")
    log(tmp_path, "200", "tt", "Error: timestep too small\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "no figure printed" in done.stderr


def test_a_figure_missing_from_one_log_fails(tmp_path: Path) -> None:
    log(tmp_path, "50", "tt", "nbl_mv = -100.0\nbl_diff_mv = 900\n")
    log(tmp_path, "200", "tt", "nbl_mv = -99.0\n")
    done = run(tmp_path)
    assert done.returncode != 0 and "bl_diff_mv missing at 200p" in done.stderr
