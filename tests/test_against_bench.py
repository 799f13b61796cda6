"""The word-line hand equations against the lwl bench's run folders (libas.sizing.against_bench),
on run folders written here from the hand-written netlists of tests/cases/hand."""

from __future__ import annotations

from pathlib import Path

import pytest

from libas import sim
from libas.measure import cbl
from libas.sizing import against_bench, extracted
from libas.sizing.chain_fit import FIT
from libas.sizing.hand import chain_dc_level, load_chain_fit

CASES = Path(__file__).parent / "cases" / "hand"
CELLS = {"libas_lwl_gen": "lwl_gen", "libas_wl_drv": "wl_drv", "libas_bitcell": "bitcell"}


def hand_levels(name: str) -> tuple[float, float]:
    corner = sim.corner(name)
    netlists = {cell: cbl.read(CASES / f"{file}.spice") for cell, file in CELLS.items()}
    level, _, _ = extracted.hand_access_level(netlists["libas_lwl_gen"], netlists["libas_wl_drv"],
                                              netlists["libas_bitcell"], corner)
    return level * 1e3, chain_dc_level(corner.vdd, 1, load_chain_fit(FIT, name)) * 1e3


def write_corner(folder: Path, first: float | str | None, dc: float | str | None, cells: str | None = None) -> None:
    folder.mkdir(parents=True)
    if cells is None:
        cells = "\n".join((CASES / f"{file}.spice").read_text() for file in CELLS.values())
    (folder / "cells.spice").write_text(cells)
    if first is not None:
        (folder / "post.log").write_text(f"wl_first_mv = {first}\nwl_steady_mv = 1\naccesses_to_steady = 1\n")
    if dc is not None:
        (folder / "run.log").write_text(f"vwl_dc_mv = {dc}\nvwl_wake_ns = 1\n")


def write_all(root: Path, scale_access: float = 1.0, scale_chain: float = 1.0) -> None:
    for name in against_bench.CORNERS:
        access, chain = hand_levels(name)
        write_corner(root / name, access / scale_access, chain / scale_chain)


def test_bench_equal_to_hand_passes_every_corner(tmp_path: Path) -> None:
    write_all(tmp_path)
    lines, misses = against_bench.check(tmp_path, 1)
    assert misses == []
    assert [line.split(":")[0] for line in lines] == list(against_bench.CORNERS)
    assert all("ratio 1.000" in line for line in lines)


@pytest.mark.parametrize("scale", [1.24, 0.76])
def test_hand_inside_25_percent_of_the_bench_passes(tmp_path: Path, scale: float) -> None:
    write_all(tmp_path, scale_access=scale, scale_chain=scale)
    assert against_bench.check(tmp_path, 1)[1] == []


@pytest.mark.parametrize("figure, scale", [("access", 1.26), ("access", 0.74), ("chain", 1.26), ("chain", 0.74)])
def test_hand_just_past_25_percent_of_the_bench_fails(tmp_path: Path, figure: str, scale: float) -> None:
    # scale is hand / bench.
    write_all(tmp_path, **{f"scale_{figure}": scale})
    misses = against_bench.check(tmp_path, 1)[1]
    assert len(misses) == len(against_bench.CORNERS)
    assert all(("wl_first_mv" if figure == "access" else "vwl_dc_mv") in miss for miss in misses)


def test_one_corner_missing_is_a_miss(tmp_path: Path) -> None:
    write_all(tmp_path)
    for file in (tmp_path / "ss_cold").iterdir():
        file.unlink()
    (tmp_path / "ss_cold").rmdir()
    lines, misses = against_bench.check(tmp_path, 1)
    assert len(lines) == 5 and len(misses) == 1 and misses[0].startswith("ss_cold")


@pytest.mark.parametrize("first, dc", [(None, 800.0), (800.0, None), ("nan", 800.0), ("8o0", 800.0)])
def test_a_missing_or_garbled_figure_fails(tmp_path: Path, first, dc) -> None:
    write_corner(tmp_path / "tt", first, dc)
    with pytest.raises(Exception):
        against_bench.check_corner(tmp_path / "tt", "tt", 1)


def test_a_figure_printed_twice_fails(tmp_path: Path) -> None:
    write_corner(tmp_path / "tt", 800.0, 800.0)
    (tmp_path / "tt" / "run.log").write_text("vwl_dc_mv = 800\nvwl_dc_mv = 801\n")
    with pytest.raises(Exception, match="2 times"):
        against_bench.check_corner(tmp_path / "tt", "tt", 1)


def test_a_cell_missing_or_doubled_in_the_netlist_fails(tmp_path: Path) -> None:
    text = (CASES / "lwl_gen.spice").read_text() + (CASES / "wl_drv.spice").read_text()
    write_corner(tmp_path / "a", 800.0, 800.0, cells=text)
    with pytest.raises(Exception, match="libas_bitcell found 0 times"):
        against_bench.check_corner(tmp_path / "a", "tt", 1)
    doubled = text + (CASES / "bitcell.spice").read_text() * 2
    write_corner(tmp_path / "b", 800.0, 800.0, cells=doubled)
    with pytest.raises(Exception, match="libas_bitcell found 2 times"):
        against_bench.check_corner(tmp_path / "b", "tt", 1)


def test_the_command_exits_1_on_a_miss_and_0_when_all_hold(tmp_path: Path, capsys) -> None:
    write_all(tmp_path / "good")
    assert against_bench.main([str(tmp_path / "good")]) == 0
    write_all(tmp_path / "bad", scale_chain=1.3)
    assert against_bench.main([str(tmp_path / "bad")]) == 1
    assert "vwl_dc_mv" in capsys.readouterr().err
    assert against_bench.main([str(tmp_path / "nowhere")]) == 1
