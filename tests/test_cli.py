"""The command line's own figures: the lwl line of make vwl and the bit cell's stretch row."""

from __future__ import annotations

from pathlib import Path

import pytest

from libas import cli
from libas.devices import FieldError

SETTLED = "vwl_level=0.8205, vwl_bypass=1.2, vwl_mv=820.5, vwl_bypass_mv=1200, t_settled=2.5682e-05, ren_settle_ns=25662, op_newton=1"
OPEN = "vwl_level=0.87153, vwl_bypass=1.2, vwl_mv=871.53, vwl_bypass_mv=1200, ren_settle_open_ns=1.9998e+05, op_newton=1"


def test_vwl_line_gives_each_figure_once_in_one_unit() -> None:
    line = cli.vwl_line("fs_hot", SETTLED)
    assert line == "fs_hot: VWL 820.5 mV with REN = 1, 1200.0 mV with REN = 0; settles within 10 mV 25662 ns after REN rises"
    assert " V " not in line and "e-05" not in line


def test_vwl_line_of_a_run_that_never_settles() -> None:
    assert cli.vwl_line("tt", OPEN).endswith("not within 10 mV 199980 ns after REN rises (end of the run)")


@pytest.mark.parametrize("printed, match", [
    (SETTLED.replace("vwl_mv=820.5, ", ""), "no vwl_mv"),
    (SETTLED.replace("ren_settle_ns=25662, ", ""), "neither"),
    ("garbled", "no vwl_mv"),
])
def test_vwl_line_refuses_missing_or_garbled_figures(printed: str, match: str) -> None:
    with pytest.raises(RuntimeError, match=match):
        cli.vwl_line("tt", printed)


def test_stretch_area_just_either_side_of_8_um2() -> None:
    assert cli.stretch_area(8.0).endswith("(at most 8 um2): met")
    assert cli.stretch_area(8.001).endswith("(at most 8 um2): missed")
    assert cli.stretch_area(11.424).startswith("libas_bitcell area 11.424 um2")


def test_stretch_area_without_its_row_fails(tmp_path: Path) -> None:
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "read_snm"\nmin = 120\n')
    with pytest.raises(FieldError, match="bitcell_area"):
        cli.stretch_area(8.0, limits)


def test_size_prints_the_stretch_row(tmp_path: Path, capsys) -> None:
    assert cli.main(["size", "--out", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "libas_bitcell area 11.424 um2 against the stretch row bitcell_area (at most 8 um2): missed" in out


def test_design_found_from_another_folder(tmp_path: Path, monkeypatch, capsys) -> None:
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "spice" / "libas_bitcell.spice").is_file()
