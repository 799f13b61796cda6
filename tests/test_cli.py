"""The command line's own figures: the lwl line of make vwl and the bit cell's stretch row."""

from __future__ import annotations

from pathlib import Path

import pytest

from libas import cli
from libas.devices import FieldError

# signoff sim's line of the lwl bench at tt, with the deck's and the post script's figures
PRINTED = ("vwl_dc_mv=845.91, vddp_woke=1.2, wake_gap_end=1.8053e-06, vwl_woke=1.2831e-09, vwl_wake_ns=0.2831, "
           "wl_peak_1_mv=589.75, wl_peak_2_mv=589.21, wl_peak_16_mv=589.28, op_newton=1, "
           "wl_first_mv=589.75, wl_steady_mv=589.28, accesses_to_steady=1")


def test_vwl_line_gives_each_figure_once_in_one_unit() -> None:
    line = cli.vwl_line("tt", PRINTED)
    assert line == ("tt: word line 589.8 mV at the first access, 589.3 mV steady from access 1; "
                    "VWL 845.9 mV with REN held at 1; wake 0.28 ns")
    assert " V " not in line and "e-" not in line


def test_vwl_line_of_a_run_that_settles_late() -> None:
    printed = PRINTED.replace("accesses_to_steady=1", "accesses_to_steady=9").replace("wl_steady_mv=589.28", "wl_steady_mv=412.5")
    assert "412.5 mV steady from access 9;" in cli.vwl_line("sf_cold", printed)


@pytest.mark.parametrize("figure", cli.LWL_FIGURES)
def test_vwl_line_refuses_a_missing_figure(figure: str) -> None:
    printed = ", ".join(item for item in PRINTED.split(", ") if not item.startswith(f"{figure}="))
    with pytest.raises(RuntimeError, match=f"no {figure}"):
        cli.vwl_line("tt", printed)


@pytest.mark.parametrize("printed, match", [
    ("garbled", "no wl_first_mv"),
    (PRINTED.replace("vwl_wake_ns=0.2831", "vwl_wake_ns=0.28x1"), "no vwl_wake_ns"),
    (PRINTED.replace("wl_first_mv=589.75", "wl_first_mv=5.8e"), "wl_first_mv = '5.8e' is not a number"),
    (PRINTED.replace("accesses_to_steady=1", "accesses_to_steady=1.5"), "not an access number"),
    (PRINTED.replace("accesses_to_steady=1", "accesses_to_steady=0"), "not an access number"),
])
def test_vwl_line_refuses_garbled_figures(printed: str, match: str) -> None:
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
    # The block and its trim beside the cells, the area lvs reports for each
    assert "| libas_sram16x16 | 63.060 | 77.180 | 4866.971 |" in out
    assert "| libas_sram16x4 | 22.740 | 77.180 | 1755.073 |" in out


def test_design_found_from_another_folder(tmp_path: Path, monkeypatch, capsys) -> None:
    monkeypatch.chdir(tmp_path)
    assert cli.main(["build", "--out", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "spice" / "libas_bitcell.spice").is_file()
