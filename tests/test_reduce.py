"""Tests of libas.reduce: the blocks' netlists with their wire resistors under 5 ohm merged."""

from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from libas import reduce as reduction

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "reduce"


def _reduce(name: str) -> reduction.Reduced:
    return reduction.reduce((CASES / name).read_text(), name)


def _body(reduced: reduction.Reduced) -> list[str]:
    lines = reduced.text.splitlines()
    return lines[2:-1]


@pytest.mark.parametrize("name", ["under_first.spice", "over_first.spice"])
def test_just_under_merged_just_over_kept_in_both_orders(name: str) -> None:
    reduced = _reduce(name)
    body = _body(reduced)
    # 4.99 ohm (A to A__n1) merges A__n1 into the port A; 5.01 ohm (A__n1 to A__n2) stays, now from A
    assert [line for line in body if line.startswith("R")] == ["R1 A A__n2 5.01"]
    assert "X0 A__n2 G VSS VSS sg13_lv_nmos w=0.4u l=0.13u" in body
    assert "X1 B G VSS VSS sg13_lv_nmos w=0.4u l=0.13u" in body
    assert "C0 A VSS 1.5f" in body and "C1 A__n2 B 2e-16" in body and "C2 B VSS 0.3f" in body
    assert (reduced.resistors_before, reduced.resistors_after) == (5, 1)
    assert (reduced.nodes_before, reduced.nodes_after) == (9, 5)


def test_both_orders_give_the_same_netlist() -> None:
    under, over = _reduce("under_first.spice"), _reduce("over_first.spice")
    assert sorted(_body(under)) == sorted(_body(over))


def test_exactly_five_ohm_is_not_under_five() -> None:
    reduced = _reduce("exact.spice")
    assert (reduced.resistors_before, reduced.resistors_after) == (1, 1)
    assert "R0 A A__n1 5" in _body(reduced)


def test_a_lower_threshold_keeps_the_just_under_resistor() -> None:
    reduced = reduction.reduce((CASES / "under_first.spice").read_text(), "under_first.spice", threshold=4.98)
    assert "R0 A A__n1 4.99" in _body(reduced)


@pytest.mark.parametrize("name", ["under_first.spice", "over_first.spice", "exact.spice", "named.spice"])
def test_capacitance_and_devices_unchanged(name: str) -> None:
    text = (CASES / name).read_text()
    reduced = reduction.reduce(text, name)
    cards = [line.split() for line in text.splitlines() if line[:1] in "XC"]
    kept = [line.split() for line in _body(reduced) if line[:1] in "XC"]
    assert len(kept) == len(cards)
    assert reduced.devices == sum(card[0].startswith("X") for card in cards)
    total = sum(reduction.value(card[3]) for card in cards if card[0].startswith("C"))
    assert reduced.farads == pytest.approx(total, rel=1e-12)
    assert sum(reduction.value(card[3]) for card in kept if card[0].startswith("C")) == pytest.approx(total, rel=1e-12)
    # The parameters of each device are kept as written
    assert sorted(c[-2:] for c in cards if c[0][0] == "X") == sorted(c[-2:] for c in kept if c[0][0] == "X")


def test_resistor_between_two_named_nets_kept_and_loop_dropped() -> None:
    reduced = _reduce("named.spice")
    body = _body(reduced)
    assert "R0 wl3 A 1" in body
    assert not any(line.startswith("R1") for line in body)
    assert (reduced.resistors_before, reduced.resistors_after) == (2, 1)


def test_first_line_names_the_generator_and_the_source() -> None:
    first = _reduce("under_first.spice").text.splitlines()[0]
    assert first.startswith("* cellx, reduced by libas (python -m libas reduce) from under_first.spice")
    assert "under 5 ohm merged" in first


def test_values_with_suffixes() -> None:
    assert reduction.value("1.5f") == pytest.approx(1.5e-15)
    assert reduction.value("2e-16") == pytest.approx(2e-16)
    assert reduction.value("4.7MEG") == pytest.approx(4.7e6)
    assert reduction.value("3k") == pytest.approx(3e3)


@pytest.mark.parametrize("name, message", [
    ("garbled_value.spice", "is not a SPICE number"),
    ("no_subckt.spice", "exactly one .subckt"),
    ("two_subckts.spice", "exactly one .subckt"),
    ("no_device.spice", "no device"),
    ("bad_card.spice", "unexpected card"),
])
def test_garbled_netlists_fail(name: str, message: str, tmp_path: Path) -> None:
    with pytest.raises(reduction.ReduceError, match=re.escape(message)):
        reduction.reduce_file(CASES / name, tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_netlist_not_from_magic_fails(tmp_path: Path) -> None:
    with pytest.raises(reduction.ReduceError, match="first line names Magic"):
        reduction.reduce_file(CASES / "not_magic.spice", tmp_path / "out.spice")


def test_missing_netlist_fails(tmp_path: Path) -> None:
    with pytest.raises(reduction.ReduceError, match="cannot be read"):
        reduction.reduce_file(tmp_path / "absent.spice", tmp_path / "out.spice")


def test_empty_netlist_fails(tmp_path: Path) -> None:
    (tmp_path / "empty.spice").write_text("")
    with pytest.raises(reduction.ReduceError, match="first line names Magic"):
        reduction.reduce_file(tmp_path / "empty.spice", tmp_path / "out.spice")


def test_zero_threshold_fails() -> None:
    with pytest.raises(reduction.ReduceError, match="must be positive"):
        reduction.reduce((CASES / "exact.spice").read_text(), "exact.spice", threshold=0)


def test_failed_extraction_fails_with_its_output(tmp_path: Path) -> None:
    # A root with no configuration: signoff extract cannot run
    with pytest.raises(reduction.ReduceError, match="signoff extract of libas_sram16x16, libas_sram16x4 failed"):
        reduction.extract_and_reduce(tmp_path, "signoff/sram16x16.toml", tmp_path / "reduced")


def test_cboost_halved_design_gives_halved_cmim(tmp_path: Path) -> None:
    """The design with the planted fault tests/faults/cboost_halved.patch applied, built and reduced in
    a copy of the project: its reduced block carries four cap_cmim of 1.6 x 1.65 um on the NBL lines
    (3.2 x 1.65 in this design), so the reduced netlist follows the layout that it is made from (DR-26)."""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    (tmp_path / "design").mkdir()
    shutil.copy(ROOT / "design" / "sram16x16.toml", tmp_path / "design" / "sram16x16.toml")
    patched = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "cboost_halved.patch")],
                             cwd=tmp_path, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    assert re.search(r"^cboost_l = 1\.6$", (tmp_path / "design" / "sram16x16.toml").read_text(), re.M)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    built = subprocess.run([sys.executable, "-m", "libas", "build", "--design", str(tmp_path / "design" / "sram16x16.toml"),
                            "--out", str(tmp_path / "build")], cwd=ROOT, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    block, trim = reduction.extract_and_reduce(tmp_path, "signoff/sram16x16.toml", tmp_path / "build" / "reduced")
    assert (block.name, trim.name) == reduction.BLOCKS
    text = (tmp_path / "build" / "reduced" / "libas_sram16x16.spice").read_text()
    assert text.startswith("* libas_sram16x16, reduced by libas")
    boosts = re.findall(r"^X\S+ NBL\[\d\]\S* \S+ cap_cmim l=(\S+) w=(\S+)$", text, re.M)
    assert sorted(boosts) == [("1.6u", "1.65u")] * 4
    trim_text = (tmp_path / "build" / "reduced" / "libas_sram16x4.spice").read_text()
    assert re.findall(r"^X\S+ NBL\[0\]\S* \S+ cap_cmim l=(\S+) w=(\S+)$", trim_text, re.M) == [("1.6u", "1.65u")]


def test_this_design_reduced_block_has_the_full_cboost() -> None:
    """The same search on this build's reduced block (make build writes it): 3.2 x 1.65 um."""
    path = ROOT / "build" / "reduced" / "libas_sram16x16.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: make build writes it")
    boosts = re.findall(r"^X\S+ NBL\[\d\]\S* \S+ cap_cmim l=(\S+) w=(\S+)$", path.read_text(), re.M)
    assert sorted(boosts) == [("3.2u", "1.65u")] * 4
