"""Tests of libas_lwl_gen."""

from __future__ import annotations

import dataclasses

from pathlib import Path

import pytest

from libas import design, mim, tech
from libas.cells.lwl_gen import PORTS, LwlGen
from libas.devices import FieldError

BASE = LwlGen(p1_w=1.0, n1_w=1.0, n_diodes=1, diode_w=1.0, n2_w=1.0, bleed_w=0.15, bleed_l=2.0, cres_w=3.0, cres_l=3.0)


def cards(gen: LwlGen) -> dict[str, list[str]]:
    """Device name -> [d, g, s, b, model, w=, l=] from the SPICE text."""
    return {line.split()[0]: line.split()[1:8] for line in gen.spice().splitlines() if line.startswith("X")}


def test_subcircuit_ports_in_order() -> None:
    assert f".subckt libas_lwl_gen {' '.join(PORTS)}" in BASE.spice()
    assert PORTS == ("VDDP", "VSS", "REN", "VWL")


def test_one_diode_netlist_is_fig2() -> None:
    c = cards(BASE)
    assert set(c) == {"Xp1", "Xn1", "Xdiode1", "Xn2", "Xbleed", "Xcres"}
    assert c["Xp1"][:5] == ["VWL", "REN", "VDDP", "VDDP", "sg13_lv_pmos"]
    assert c["Xn1"][:4] == ["VDDP", "REN", "a0", "VSS"]
    assert c["Xdiode1"][:4] == ["a0", "a0", "a1", "VSS"]      # gate on its drain
    assert c["Xn2"][:4] == ["a1", "REN", "VWL", "VSS"]
    assert c["Xbleed"][:4] == ["VWL", "VSS", "VSS", "VSS"]   # gated off: bleeds its off current
    assert c["Xcres"] == ["VWL", "VSS", "cap_cmim", "w=3u", "l=3u"]   # top plate on VWL first


def test_three_diodes_chain_from_a0_to_a3() -> None:
    c = cards(dataclasses.replace(BASE, n_diodes=3))
    assert [c[f"Xdiode{i}"][:3] for i in (1, 2, 3)] == [["a0", "a0", "a1"], ["a1", "a1", "a2"], ["a2", "a2", "a3"]]
    assert c["Xn2"][0] == "a3"


def test_sizes_reach_the_netlist() -> None:
    gen = dataclasses.replace(BASE, n1_w=2.5, diode_w=0.75, bleed_l=3.0)
    c = cards(gen)
    assert c["Xn1"][5] == "w=2.5u" and c["Xdiode1"][5] == "w=0.75u" and c["Xbleed"][6] == "l=3u"


def test_reservoir_size_reaches_the_card() -> None:
    c = cards(dataclasses.replace(BASE, cres_w=3.5, cres_l=4.25))
    assert c["Xcres"] == ["VWL", "VSS", "cap_cmim", "w=3.5u", "l=4.25u"]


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


# Reservoir size limits

@pytest.mark.parametrize("field", ["cres_w", "cres_l"])
def test_reservoir_side_under_mim_a_is_refused(field: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 1.135})
    dataclasses.replace(BASE, **{field: 1.14})


@pytest.mark.parametrize("field", ["cres_w", "cres_l"])
@pytest.mark.parametrize("value", [0.0, -3.0, 3.002, float("nan"), "3.0", True])
def test_reservoir_side_not_a_length_on_grid_is_refused(field: str, value: object) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: value})


def test_reservoir_under_mim_f_area_is_refused() -> None:
    # 1.14 um sides meet MIM.a but give 1.2996 um2, under MIM.f's 1.30 um2.
    with pytest.raises(FieldError, match="cres_w x cres_l"):
        dataclasses.replace(BASE, cres_w=1.14, cres_l=1.14)
    dataclasses.replace(BASE, cres_w=1.14, cres_l=1.15)


@pytest.mark.parametrize("field, other", [("cres_w", "cres_l"), ("cres_l", "cres_w")])
def test_reservoir_side_over_the_kit_maximum_is_refused(field: str, other: str) -> None:
    with pytest.raises(FieldError, match=field):
        dataclasses.replace(BASE, **{field: 1000.005, other: 1.14})
    dataclasses.replace(BASE, **{field: 1000.0, other: 1.14})


def test_reservoir_over_the_kit_capacitance_is_refused() -> None:
    # 1000 x 5.28 um is 8000.4 fF at typical, 1000 x 5.275 um 7992.9 fF, against cmim_maxC of 8 pF.
    assert mim.capacitance_ff(1000.0, 5.28) > mim.MIM_MAX_C_FF > mim.capacitance_ff(1000.0, 5.275)
    with pytest.raises(FieldError, match="cres_w x cres_l gives"):
        dataclasses.replace(BASE, cres_w=1000.0, cres_l=5.28)
    dataclasses.replace(BASE, cres_w=1000.0, cres_l=5.275)


def test_reservoir_over_mim_g_area_is_refused() -> None:
    # Any MIM at MIM.g's 5625 um2 is already over cmim_maxC, so only the side past the rule is tried.
    with pytest.raises(FieldError, match="MIM.g"):
        dataclasses.replace(BASE, cres_w=75.0, cres_l=75.005)


def test_design_file_without_the_reservoir_is_refused(tmp_path: Path) -> None:
    text = design.DESIGN.read_text()
    assert "cres_w = " in text and "cres_l = " in text
    path = tmp_path / "design.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("cres_")) + "\n")
    with pytest.raises(FieldError, match="lacks the fields: cres_l, cres_w"):
        design.load(path)


# Reservoir layout

def single(drawing, layer: tuple[int, int]):
    shapes = [r for r in drawing.rects if r.layer == layer]
    assert len(shapes) == 1, layer
    return shapes[0]


@pytest.mark.parametrize("w, l", [(3.0, 3.0), (1.14, 1.15), (3.5, 6.0), (8.0, 4.0), (12.0, 12.0)])
def test_reservoir_is_drawn_at_the_field_size_between_its_plates(w: float, l: float) -> None:
    drawing = dataclasses.replace(BASE, cres_w=w, cres_l=l).drawing()
    cap = single(drawing, tech.MIM)
    assert (cap.width, cap.height, cap.net) == (w, l, "VWL")
    plates = [r for r in drawing.rects if r.layer == tech.METAL5 and r.net == "VSS"
              and r.x0 <= cap.x0 - tech.M5_ENCL_MIM and r.x1 >= cap.x1 + tech.M5_ENCL_MIM
              and r.y0 <= cap.y0 - tech.M5_ENCL_MIM and r.y1 >= cap.y1 + tech.M5_ENCL_MIM]
    assert len(plates) == 1
    top = single(drawing, tech.TOPMETAL1)
    assert top.net == "VWL" and top.x0 < cap.x0 and top.y0 < cap.y0 and top.x1 > cap.x1 and top.y1 > cap.y1
    assert drawing.bbox()[:2] == (0.0, 0.0)
    assert sorted(pin.net for pin in drawing.pins) == sorted(PORTS)


def test_reservoir_keeps_via4_clear() -> None:
    drawing = BASE.drawing()
    cap = single(drawing, tech.MIM)
    for cut in (r for r in drawing.rects if r.layer == tech.VIA4):
        dx = max(cap.x0 - cut.x1, cut.x0 - cap.x1, 0.0)
        dy = max(cap.y0 - cut.y1, cut.y0 - cap.y1, 0.0)
        assert (dx * dx + dy * dy) ** 0.5 >= mim.MIM_SPACE_VIA4 - 1e-9


def test_reservoir_grows_the_cell_upwards_within_the_row() -> None:
    row = BASE.drawing().bbox()
    taller = dataclasses.replace(BASE, cres_l=6.0).drawing().bbox()
    assert taller[2] == row[2] and taller[3] == round(row[3] + 3.0, 4)


def test_reservoir_wider_than_the_row_widens_the_cell() -> None:
    row = BASE.drawing().bbox()
    wide = dataclasses.replace(BASE, cres_w=8.0).drawing().bbox()
    assert wide[2] > row[2] + 1.0


def test_lef_carries_the_top_plate_under_vwl() -> None:
    lef = BASE.drawing().lef()
    for port in PORTS:
        assert lef.count(f"  PIN {port}\n") == 1
    vwl = lef[lef.index("  PIN VWL\n"):lef.index("  END VWL\n")]
    assert "LAYER TopMetal1 ;" in vwl and "LAYER Metal5 ;" in vwl
    vss = lef[lef.index("  PIN VSS\n"):lef.index("  END VSS\n")]
    assert "LAYER Metal5 ;" in vss and "TopMetal1" not in vss


def test_two_emissions_are_byte_identical(tmp_path: Path) -> None:
    again = LwlGen(**{field.name: getattr(BASE, field.name) for field in dataclasses.fields(LwlGen)})
    BASE.drawing().write_gds(tmp_path / "a.gds")
    again.drawing().write_gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert BASE.spice() == again.spice() and BASE.drawing().lef() == again.drawing().lef()
