"""The planted fault patches in tests/faults."""

from __future__ import annotations

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DIODE_SHORT = ROOT / "tests" / "faults" / "diode_stack_shorted.patch"
LWL_GEN = Path("libas") / "cells" / "lwl_gen.py"


def applies_cleanly(patch: Path, folder: Path) -> bool:
    """patch -p1 --dry-run succeeds with no fuzz: a fuzzed hunk can land on the wrong lines."""
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=folder, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, check=False)
    return result.returncode == 0 and "fuzz" not in result.stdout and "FAILED" not in result.stdout


def lwl_gen_copy(folder: Path, text: str | None = None) -> Path:
    target = folder / LWL_GEN
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / LWL_GEN).read_text() if text is None else text)
    return folder


def patched_copy(folder: Path, patch: Path) -> Path:
    """libas and the design file copied into folder, with the patch applied."""
    shutil.copytree(ROOT / "libas", folder / "libas", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "design", folder / "design")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, check=True)
    return folder


def test_diode_short_says_it_is_a_deliberate_test_bug() -> None:
    assert "deliberate test bug" in DIODE_SHORT.read_text().splitlines()[0]


def test_diode_short_changes_lwl_gen_only() -> None:
    targets = {line[len("+++ b/"):].split()[0] for line in DIODE_SHORT.read_text().splitlines()
               if line.startswith("+++ ")}
    assert targets == {str(LWL_GEN)}


def test_diode_short_applies_to_the_current_lwl_gen(tmp_path: Path) -> None:
    assert applies_cleanly(DIODE_SHORT, lwl_gen_copy(tmp_path))


def test_a_fuzzed_hunk_is_not_clean(tmp_path: Path) -> None:
    text = (ROOT / LWL_GEN).read_text().replace("PIN_LENGTH = 0.5", "PIN_LENGTH = 0.6")
    assert not applies_cleanly(DIODE_SHORT, lwl_gen_copy(tmp_path, text))


def test_a_changed_line_under_a_hunk_is_not_clean(tmp_path: Path) -> None:
    text = (ROOT / LWL_GEN).read_text().replace("self.cres_card()])", "self.cres_card()],)")
    assert not applies_cleanly(DIODE_SHORT, lwl_gen_copy(tmp_path, text))


def test_a_missing_lwl_gen_is_not_clean(tmp_path: Path) -> None:
    assert not applies_cleanly(DIODE_SHORT, tmp_path)


def test_patched_generator_carries_the_bypass_in_both_views(tmp_path: Path) -> None:
    patched_copy(tmp_path, DIODE_SHORT)
    probe = ("from libas import design\n"
             "gen = design.load(design.DESIGN).lwl_gen\n"
             "print([line for line in gen.spice().splitlines() if ' rsil ' in line])\n"
             "print(sorted({r.net for r in gen.drawing().rects if r.layer == (5, 0)} & {'VDDP', 'VWL'}))\n"
             "print(sum(r.layer == (24, 0) for r in gen.drawing().rects))\n")
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True, check=True)
    cards, heads, bodies = result.stdout.splitlines()
    assert cards == "['Xshort VDDP VWL VSS rsil w=1u l=0.5u']"
    assert heads == "['VDDP', 'VWL']"
    assert bodies == "1"


PASS_GATE = ROOT / "tests" / "faults" / "pass_gate_doubled.patch"
BITCELL = Path("libas") / "cells" / "bitcell.py"


def test_pass_gate_fault_says_it_is_a_deliberate_test_bug() -> None:
    assert "deliberate test bug" in PASS_GATE.read_text().splitlines()[0]


def test_pass_gate_fault_changes_the_bit_cell_only(tmp_path: Path) -> None:
    targets = {line[len("+++ b/"):].split()[0] for line in PASS_GATE.read_text().splitlines()
               if line.startswith("+++ ")}
    assert targets == {str(BITCELL)}
    target = tmp_path / BITCELL
    target.parent.mkdir(parents=True)
    target.write_text((ROOT / BITCELL).read_text())
    assert applies_cleanly(PASS_GATE, tmp_path)


def test_patched_bit_cell_draws_wider_pass_gates_under_the_same_schematic(tmp_path: Path) -> None:
    patched_copy(tmp_path, PASS_GATE)
    probe = ("from libas import design, tech\n"
             "cell = design.load(design.DESIGN).bitcell\n"
             "gates = [r for r in cell.drawing().rects if r.layer == tech.GATPOLY and r.net == 'WL']\n"
             "print(','.join(str(m.w) for m in cell.devices() if m.name.startswith('pg')), "
             "max(r.y1 - r.y0 for r in gates))\n")
    clean = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    patched = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True, check=True)
    clean_widths, clean_gate = clean.stdout.split()
    patched_widths, patched_gate = patched.stdout.split()
    pg_w = float(clean_widths.split(",")[0])
    assert patched_widths == clean_widths == f"{pg_w},{pg_w}"
    assert float(patched_gate) == pytest.approx(float(clean_gate) + pg_w)


def test_patched_bit_cell_keeps_its_width(tmp_path: Path) -> None:
    # The column periphery is drawn at the bit cell's pitch: a wider cell would miss its bitlines and
    # the block's extraction would refuse it before the static bench could run. The row pitch follows
    # the cell's height.
    patched_copy(tmp_path, PASS_GATE)
    probe = ("from libas import design\n"
             "d = design.load(design.DESIGN).bitcell.drawing()\n"
             "print(min(r.x0 for r in d.rects), max(r.x1 for r in d.rects))\n")
    clean = subprocess.run([sys.executable, "-c", probe], cwd=ROOT, capture_output=True, text=True, check=True)
    patched = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True, check=True)
    assert patched.stdout.split() == clean.stdout.split()
