"""The study scripts that simulate take the kit from PDK_ROOT and stop without it."""

from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("script", ["doc/studies/lwl_sizing/sweep.py", "doc/studies/write_path/run.py"])
def test_without_pdk_root_the_script_stops(script: str) -> None:
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    done = subprocess.run([sys.executable, script], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "PDK_ROOT is not set" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("script", ["doc/studies/lwl_sizing/sweep.py", "doc/studies/write_path/run.py"])
def test_no_kit_path_is_written_in(script: str) -> None:
    assert "/opt/pdk" not in (ROOT / script).read_text()
