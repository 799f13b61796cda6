"""What the tests of the block benches' own measurements share: the port order of libas_sram16x16
with its bus bits as plain nodes, and a run of a bench deck by ngspice with a stand-in block in
place of the extracted one."""

from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

import pytest

PORTS = ("VDD VSS SLEEP " + " ".join(f"RSEL{r}" for r in range(15, -1, -1)) + " "
         + " ".join(f"CSEL{k}" for k in range(3, -1, -1)) + " PRE_N REN WE BOOST_EN SEN "
         + " ".join(f"DIN{b}" for b in range(3, -1, -1)) + " " + " ".join(f"DOUT{b}" for b in range(3, -1, -1))
         + " VWL " + " ".join(f"NBL{b}" for b in range(3, -1, -1)) + " WLMON BLMON BLBMON")


def run(tmp_path: Path, deck: str, stand_in: str) -> tuple[dict[str, float], str, int]:
    """Run deck with stand_in (a .subckt libas_sram16x16) before its control section, without
    klu and noopiter, which the small stand-in does not need. Returns every "name = value" line
    as a figure, the whole output and ngspice's exit code."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = deck.replace(".options klu noopiter trtol=1", ".options trtol=1")
    deck = deck.replace("\n.control\n", "\n" + stand_in + "\n.control\n", 1)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    text = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    return figures, text, done.returncode


def dips(points: list[str], t: float, levels: tuple[float, ...]) -> str:
    """A pwl through points, then a dip to each level from t (ns) on, 0.5 ns apart: 0.1 ns down,
    0.2 ns at the level, 0.1 ns back to 0."""
    points = list(points)
    for level in levels:
        points += [f"{t:.2f}n 0", f"{t + 0.1:.2f}n {level}", f"{t + 0.3:.2f}n {level}", f"{t + 0.4:.2f}n 0"]
        t += 0.5
    return "pwl(" + " ".join(points) + ")"


def quiet_rows() -> list[str]:
    """Rows 0 to 14: each stored node a 1 Mohm resistor to ground, there only for the deck's .ic."""
    return [f"r{node}_{row}_{col} {node}_{row}_{col} 0 1meg"
            for row in range(15) for col in range(16) for node in ("q", "qb")]
