"""Resistor merging of the block_rate study (doc/studies/block_rate/merge.py)."""

from __future__ import annotations

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("block_rate_merge", ROOT / "doc" / "studies" / "block_rate" / "merge.py")
# dataclasses look their module up by name
merge = sys.modules["block_rate_merge"] = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

NETLIST = """* test
.subckt top A B VSS
X0 A__t0 g B__t1 VSS sg13_lv_nmos w=0.2u l=0.13u
Rw0 A A__t0 {first}
Rw1 B__t1 B__n0 {second}
Rw2 B__n0 B 50
Cw0 A__t0 VSS 1e-16
Cw1 B__t1 B__n0 2e-16
.ends top
"""


def netlist(first: str = "4.999", second: str = "5.001") -> str:
    return NETLIST.format(first=first, second=second)


def test_a_resistor_just_under_the_threshold_goes_and_one_just_over_stays() -> None:
    merged = merge.merge(netlist(), 5.0)
    assert "Rw0" not in merged.text
    assert "Rw1 B__t1 B__n0 5.001" in merged.text
    assert "X0 A g B__t1 VSS sg13_lv_nmos w=0.2u l=0.13u" in merged.text
    assert (merged.resistors_before, merged.resistors_after) == (3, 2)
    assert (merged.nodes_before, merged.nodes_after) == (7, 6)


def test_either_order_of_the_terminals_keeps_the_port_name() -> None:
    for first, second in (("A", "A__t0"), ("A__t0", "A")):
        text = netlist().replace("Rw0 A A__t0", f"Rw0 {first} {second}")
        assert "X0 A g" in merge.merge(text, 5.0).text


def test_a_capacitor_across_a_merged_resistor_goes() -> None:
    merged = merge.merge(netlist(second="1"), 5.0)
    assert "Cw1" not in merged.text
    assert (merged.capacitors_before, merged.capacitors_after) == (2, 1)


def test_two_named_nets_are_never_joined() -> None:
    with pytest.raises(merge.MergeError, match="two named nets"):
        merge.merge(netlist().replace("Rw2 B__n0 B 50", "Rw2 A__t0 B 1"), 5.0)


@pytest.mark.parametrize("text", [
    "",
    NETLIST.format(first="4.9", second="x1"),
    NETLIST.format(first="4.9", second="5").replace(".ends top\n", ""),
    NETLIST.format(first="4.9", second="5").replace("Rw2 B__n0 B 50", "Rw2 B__n0"),
    NETLIST.format(first="4.9", second="5").replace("Rw2", "L2"),
])
def test_an_empty_or_garbled_netlist_fails(text: str) -> None:
    with pytest.raises(merge.MergeError):
        merge.merge(text, 5.0)


def test_a_missing_netlist_fails(tmp_path: Path) -> None:
    assert merge.main([str(tmp_path / "none.spice"), "5", str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_a_threshold_of_zero_fails() -> None:
    with pytest.raises(merge.MergeError):
        merge.merge(netlist(), 0.0)


def test_a_named_net_is_shorted_whatever_its_value_and_other_nets_are_not() -> None:
    merged = merge.merge(netlist(first="4.999", second="5.001").replace("Rw2 B__n0 B 50", "Rw2 B__n0 B 5000"),
                         5.0, ("B",))
    assert "Rw1" not in merged.text and "Rw2" not in merged.text
    assert "X0 A g B VSS" in merged.text
    assert merge.merge(netlist(), 5.0, ("C",)).resistors_after == 2
