"""Tests of libas.measure.cell_dc: the static bench's DC analyses on libas_bitcell alone."""

from __future__ import annotations

import os
import shutil
from pathlib import Path

import pytest

from libas import sim
from libas.measure import cell_dc, static_post
from libas.measure.snm import MeasureError, read_butterfly, snm

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "cell_dc"
BODY = (ROOT / "benches" / "static_cell.sp").read_text()


def test_header_is_what_lies_between_title_and_include() -> None:
    lines = cell_dc.header((CASES / "run.sp").read_text())
    assert lines[0].startswith(".lib /kit/models/cornerMOSlv.lib")
    assert lines[-1] == ".param vdd=1.2"
    assert not any("klu" in line or "vdd vdd" in line for line in lines)


@pytest.mark.parametrize("name, message", [
    ("bad_no_include.sp", "found 0 times"),
    ("bad_two_includes.sp", "found 2 times"),
    ("bad_no_lib.sp", "no .lib line"),
])
def test_bad_header_fails(name: str, message: str) -> None:
    with pytest.raises(MeasureError, match=message):
        cell_dc.header((CASES / name).read_text(), name)


def test_first_bitcell_definition_is_taken() -> None:
    lines = cell_dc.subcircuit((CASES / "cells.spice").read_text())
    assert lines[0] == ".subckt libas_bitcell BL BLB WL VDD VSS Q QB"
    assert lines[-1] == ".ends libas_bitcell"
    assert len(lines) == 4 and not any("second definition" in line for line in lines)


@pytest.mark.parametrize("name, message", [
    ("bad_no_ends.spice", "has no .ends"),
    ("bad_no_bitcell.spice", "no .subckt libas_bitcell"),
])
def test_bad_cells_fail(name: str, message: str) -> None:
    with pytest.raises(MeasureError, match=message):
        cell_dc.subcircuit((CASES / name).read_text(), source=name)


@pytest.mark.parametrize("level, ok", [(-0.5, False), (-0.499, True), (1.999, True), (2.0, False)])
def test_levels_at_their_bounds(level: float, ok: bool) -> None:
    run_sp, cells = (CASES / "run.sp").read_text(), (CASES / "cells.spice").read_text()
    for read, write in ((level, 0.7), (0.7, level)):
        if ok:
            assert f"{level:.9g}" in cell_dc.compose(run_sp, cells, BODY, read, write)
        else:
            with pytest.raises(MeasureError, match="not a word-line level"):
                cell_dc.compose(run_sp, cells, BODY, read, write)


def test_composed_deck_order() -> None:
    deck = cell_dc.compose((CASES / "run.sp").read_text(), (CASES / "cells.spice").read_text(), BODY, 0.79, 0.76)
    lines = deck.splitlines()
    assert lines[0].startswith("* cell_dc:")
    assert lines.index(".temp 27") < lines.index(".subckt libas_bitcell BL BLB WL VDD VSS Q QB") < \
        lines.index("vsup vsup 0 {vdd}") < lines.index(".param wl_read=0.79 wl_write=0.76")
    # The composed levels come after the body's defaults, so they are the ones in force
    assert lines.index(".param wl_read=0 wl_write=0") < lines.index(".param wl_read=0.79 wl_write=0.76")
    assert lines[-1] == ".end" and lines.count(".end") == 1
    assert "libas_sram16x16" not in deck


def _folder(tmp_path: Path, cells: str) -> Path:
    """A run folder as signoff leaves it, at tt, with the given cells and a .spiceinit of the kit's models."""
    header = sim.corner("tt").header()
    (tmp_path / "run.sp").write_text(f"* run at tt\n{header}\n.include cells.spice\nvdd vdd 0 {{vdd}}\n.end\n")
    (tmp_path / "cells.spice").write_text(cells)
    osdi = sim.pdk_models() / "osdi" / "psp103.osdi"
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    return tmp_path


@pytest.fixture
def own_init(monkeypatch: pytest.MonkeyPatch) -> None:
    # ngspice reads the folder's .spiceinit, not signoff's
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)


def test_real_run_at_tt_on_the_built_cell(tmp_path: Path, own_init: None) -> None:
    """ngspice on the built libas_bitcell at tt: four outputs, the sweeps' lengths, the hold SNM
    above the read SNM, and the unassisted SNM (word line at VDD) the least."""
    cell = ROOT / "build" / "spice" / "libas_bitcell.spice"
    if not cell.exists():
        pytest.fail(f"{cell} is missing: make build writes it")
    folder = _folder(tmp_path, cell.read_text())
    (folder / "bitline_sweep.txt").write_text("stale\n")
    cell_dc.run(folder, 0.79, 0.76)
    assert "static_cell: done" in (folder / "cell_dc.log").read_text()
    figures = {name: snm(read_butterfly(folder / f"butterfly_{name}.txt")) for name in ("read", "hold", "unassisted")}
    assert figures["hold"] > figures["read"] > figures["unassisted"] > 0.0
    bl, q, qb = static_post.read_bitline_sweep(folder / "bitline_sweep.txt")
    assert len(bl) == 381 and abs(bl[0] - 1.3) < 1e-9 and abs(bl[-1] + 0.6) < 1e-9
    assert q[0] > 1.1 and qb[0] < 0.1


def test_ngspice_error_fails(tmp_path: Path, own_init: None) -> None:
    broken = ".subckt libas_bitcell BL BLB WL VDD VSS Q QB\nX1 QB Q VSS VSS nokit_nmos w=0.4u l=0.13u\n.ends libas_bitcell\n"
    folder = _folder(tmp_path, broken)
    with pytest.raises(MeasureError, match="cell_dc.log"):
        cell_dc.run(folder, 0.79, 0.76)
    assert not (folder / "butterfly_read.txt").exists()


@pytest.mark.parametrize("missing", ["run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path: Path, own_init: None, missing: str) -> None:
    folder = _folder(tmp_path, (CASES / "cells.spice").read_text())
    (folder / missing).unlink()
    with pytest.raises(MeasureError, match=f"{missing}: no such file"):
        cell_dc.run(folder, 0.79, 0.76)


def test_empty_cells_fail(tmp_path: Path, own_init: None) -> None:
    folder = _folder(tmp_path, "")
    with pytest.raises(MeasureError, match="empty file"):
        cell_dc.run(folder, 0.79, 0.76)


def test_signoff_netlist_is_preferred(tmp_path: Path, own_init: None, monkeypatch: pytest.MonkeyPatch) -> None:
    folder = _folder(tmp_path, (CASES / "cells.spice").read_text())
    shutil.copy(CASES / "bad_no_bitcell.spice", tmp_path / "given.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "given.spice"))
    with pytest.raises(MeasureError, match="no .subckt libas_bitcell"):
        cell_dc.run(folder, 0.79, 0.76)
    assert os.environ["SIGNOFF_NETLIST"].endswith("given.spice")
