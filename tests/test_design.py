"""The design file and the build: bad fields fail with the field's name and write nothing; two
builds are byte-identical."""

from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from libas import cli, design
from libas.devices import FieldError

CASES = Path(__file__).parent / "cases" / "design"
ROOT = Path(__file__).parent.parent


def variant(tmp_path: Path, old: str, new: str) -> Path:
    text = (CASES / "good.toml").read_text()
    assert old in text
    path = tmp_path / "design.toml"
    path.write_text(text.replace(old, new))
    return path


def test_good_design_builds_every_view(tmp_path):
    built = cli.build(CASES / "good.toml", tmp_path)
    for cell in built.cells():
        for view in ("spice", "gds", "lef"):
            assert (tmp_path / view / f"{cell.name}.{view}").stat().st_size > 0


def test_two_builds_are_byte_identical(tmp_path):
    cli.build(CASES / "good.toml", tmp_path / "a")
    cli.build(CASES / "good.toml", tmp_path / "b")
    first = sorted(p.relative_to(tmp_path / "a") for p in (tmp_path / "a").rglob("*") if p.is_file())
    second = sorted(p.relative_to(tmp_path / "b") for p in (tmp_path / "b").rglob("*") if p.is_file())
    # Every cell's three views, the block's and its trim's.
    assert first == second and len(first) == 3 * (len(design.SECTIONS) + 2)
    for relative in first:
        assert (tmp_path / "a" / relative).read_bytes() == (tmp_path / "b" / relative).read_bytes(), relative


@pytest.mark.parametrize("old, new, field", [
    ("pg_w = 0.2", "pg_w = 0.14", "pg_w"),          # just under the kit's 0.15 um
    ("pu_l = 0.13", "pu_l = 0.125", "pu_l"),        # just under 0.13 um
    ("n1_w = 2.0", "n1_w = 0.1", "n1_w"),
    ("n_diodes = 1", "n_diodes = 0", "n_diodes"),
    ("n_diodes = 1", "n_diodes = -1", "n_diodes"),
    ("n_diodes = 1", "n_diodes = 1.5", "n_diodes"),
    ("bleed_l = 2.0", "bleed_l = 0.12", "bleed_l"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit"),
    ("mux = 4", "mux = 0", "mux"),
    ("pd_w = 0.4", "pd_w = 0.4\nbeta = 2", "beta"),
    ("pd_w = 0.4", "pd_w = 0.402", "pd_w"),         # off the 5 nm grid
])
def test_bad_field_names_the_field_and_writes_nothing(tmp_path, old, new, field):
    out = tmp_path / "out"
    with pytest.raises(FieldError, match=field):
        cli.build(variant(tmp_path, old, new), out)
    assert not out.exists()


def test_garbled_design_file_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text("[bitcell\npd_w = ")
    with pytest.raises(FieldError, match="not TOML"):
        design.load(path)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(FieldError, match="no design file"):
        design.load(tmp_path / "absent.toml")


def test_unknown_corner_is_refused(tmp_path):
    limits = ROOT / "signoff" / "sram16x16.limits.toml"
    assert design.check_corner("fs_hot", limits) == "fs_hot"
    with pytest.raises(FieldError, match="nokit_tt"):
        design.check_corner("nokit_tt", limits)


def test_cli_returns_error_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "out"
    code = cli.main(["build", "--design", str(variant(tmp_path, "n_diodes = 1", "n_diodes = 0")), "--out", str(out)])
    assert code == 2 and not out.exists()
    assert "n_diodes" in capsys.readouterr().err


def test_cli_vwl_refuses_unknown_corner_before_running(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    ran = []
    monkeypatch.setattr(cli.subprocess, "run", lambda *a, **k: ran.append(a))
    assert cli.main(["vwl", "--corner", "tt,nokit"]) == 2
    assert not ran and "nokit" in capsys.readouterr().err


def test_committed_design_builds(tmp_path):
    built = cli.build(ROOT / "design" / "sram16x16.toml", tmp_path)
    assert built.rows == 16 and built.cols == 16 and built.mux == 4
