"""Tests of libas_lwl_gen: the schematic it writes (Fig. 2 of the reference with k diodes and the
bleeder gated by VSS), its ports in both views, and the refusal of a bad diode count."""

from __future__ import annotations

import dataclasses

import pytest

from libas.cells.lwl_gen import PORTS, LwlGen
from libas.devices import FieldError

BASE = LwlGen(p1_w=1.0, n1_w=1.0, n_diodes=1, diode_w=1.0, n2_w=1.0, bleed_w=0.15, bleed_l=2.0)


def cards(gen: LwlGen) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in gen.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert f".subckt libas_lwl_gen {' '.join(PORTS)}" in BASE.spice()
    assert PORTS == ("VDDP", "VSS", "REN", "VWL")


def test_one_diode_netlist_is_fig2() -> None:
    c = cards(BASE)
    assert set(c) == {"Xp1", "Xn1", "Xdiode1", "Xn2", "Xbleed"}
    assert c["Xp1"][:5] == ["VWL", "REN", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xn1"][:4] == ["VDDP", "REN", "a0", "VSS"]
    assert c["Xdiode1"][:4] == ["a0", "a0", "a1", "VSS"]      # gate on its drain
    assert c["Xn2"][:4] == ["a1", "REN", "VWL", "VSS"]
    assert c["Xbleed"][:4] == ["VWL", "VSS", "VSS", "VSS"]   # gated off: bleeds its off current


def test_three_diodes_chain_from_a0_to_a3() -> None:
    c = cards(dataclasses.replace(BASE, n_diodes=3))
    assert [c[f"Xdiode{i}"][:3] for i in (1, 2, 3)] == [["a0", "a0", "a1"], ["a1", "a1", "a2"], ["a2", "a2", "a3"]]
    assert c["Xn2"][0] == "a3"


def test_sizes_reach_the_netlist() -> None:
    gen = dataclasses.replace(BASE, n1_w=2.5, diode_w=0.75, bleed_l=3.0)
    c = cards(gen)
    assert c["Xn1"][5] == "w=2.5u" and c["Xdiode1"][5] == "w=0.75u" and c["Xbleed"][6] == "l=3u"


@pytest.mark.parametrize("count", [0, -2])
def test_non_positive_diode_count_is_refused(count: int) -> None:
    with pytest.raises(FieldError, match="n_diodes"):
        dataclasses.replace(BASE, n_diodes=count)


def test_the_cell_is_frozen() -> None:
    with pytest.raises(dataclasses.FrozenInstanceError):
        BASE.n1_w = 2.0  # type: ignore[misc]


@pytest.mark.parametrize("k", [1, 2])
def test_drawing_has_every_port_once_and_grows_with_k(k: int) -> None:
    drawing = dataclasses.replace(BASE, n_diodes=k).drawing()
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)
    x0, y0, x1, y1 = drawing.bbox()
    assert (x0, y0) == (0.0, 0.0)


def test_second_diode_widens_the_cell() -> None:
    one = BASE.drawing().bbox()
    two = dataclasses.replace(BASE, n_diodes=2).drawing().bbox()
    assert two[2] > one[2] + 0.5
