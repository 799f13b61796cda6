"""Hierarchical assemblies (libas.place)."""

from __future__ import annotations

from pathlib import Path

import gdstk
import pytest

from libas import tech
from libas.layout import Drawing
from libas.place import Assembly, Placement


def cell() -> Drawing:
    d = Drawing("unit")
    d.rect(tech.METAL1, 0.0, 0.0, 1.0, 0.5, "A")
    d.rect(tech.METAL1, 0.0, 1.0, 0.2, 2.0, "inner")
    d.pin("Metal1", 0.0, 0.0, 1.0, 0.5, "A")
    return d


def placed(**fields) -> Placement:
    values = dict(drawing=cell(), ports=("A",), instance="u0", x=0.0, y=0.0, nets={"A": "top_a"})
    values.update(fields)
    return Placement(**values)


@pytest.mark.parametrize("fields, expected", [
    ({}, (0.0, 0.0, 1.0, 0.5)),
    ({"x": 2.0, "y": 3.0}, (2.0, 3.0, 3.0, 3.5)),
    ({"x_reflection": True, "y": 4.0}, (0.0, 3.5, 1.0, 4.0)),
    ({"rotation": 180, "x": 5.0, "y": 5.0}, (4.0, 4.5, 5.0, 5.0)),
    ({"rotation": 90}, (-0.5, 0.0, 0.0, 1.0)),
    ({"rotation": 180, "x_reflection": True, "x": 1.0}, (0.0, 0.0, 1.0, 0.5)),
])
def test_a_shape_lands_where_a_gds_reference_puts_it(fields, expected) -> None:
    p = placed(**fields)
    r = p.pin("A")[0]
    assert (r.x0, r.y0, r.x1, r.y1) == pytest.approx(expected)
    # The same through gdstk's own reference.
    top = gdstk.Cell("top")
    top.add(gdstk.Reference(cell().gds_cell(), (p.x, p.y), rotation=p.rotation * 3.141592653589793 / 180,
                            x_reflection=p.x_reflection))
    polygons = [poly for poly in top.get_polygons() if poly.layer == tech.METAL1[0] and poly.datatype == 0]
    boxes = sorted(tuple(round(v, 6) for v in (*poly.bounding_box()[0], *poly.bounding_box()[1])) for poly in polygons)
    assert tuple(round(v, 6) for v in expected) in boxes


def test_nets_name_ports_and_prefix_inner_nets() -> None:
    nets = {r.net for r in placed().rects()}
    assert nets == {"top_a", "u0/inner"}


@pytest.mark.parametrize("nets", [{}, {"A": "x", "B": "y"}])
def test_ports_and_nets_must_match(nets) -> None:
    with pytest.raises(ValueError, match="u0"):
        placed(nets=nets)


def test_a_bad_rotation_fails() -> None:
    with pytest.raises(ValueError, match="rotation 45"):
        placed(rotation=45)


def test_an_instance_placed_twice_fails() -> None:
    a = Assembly("pair", ("top_a",))
    a.place(placed())
    with pytest.raises(ValueError, match="placed twice"):
        a.place(placed())


def test_spice_and_gds_of_a_pair(tmp_path: Path) -> None:
    a = Assembly("pair", ("top_a",))
    a.place(placed())
    a.place(placed(instance="u1", x_reflection=True, y=3.0))
    assert a.spice("two units") == "* two units\n.subckt pair top_a\nXu0 top_a unit\nXu1 top_a unit\n.ends pair\n"
    a.write_gds(tmp_path / "pair.gds")
    library = gdstk.read_gds(str(tmp_path / "pair.gds"))
    top = next(c for c in library.cells if c.name == "pair")
    assert len(top.references) == 2 and {c.name for c in library.cells} == {"pair", "unit"}
    first = (tmp_path / "pair.gds").read_bytes()
    a.write_gds(tmp_path / "again.gds")
    assert (tmp_path / "again.gds").read_bytes() == first


def test_a_merged_part_brings_its_placements_and_shapes_but_not_its_pins() -> None:
    part = Assembly("part", ("top_a",))
    part.place(placed(instance="p0", x=10.0))
    part.own.pin("Metal2", 0.0, 0.0, 1.0, 1.0, "top_a")
    whole = Assembly("whole", ("top_a",))
    whole.place(placed())
    whole.merge(part)
    assert [p.instance for p in whole.placements] == ["u0", "p0"]
    assert len(whole.own.rects) == 1 and whole.own.pins == []
    with pytest.raises(ValueError, match="placed twice"):
        whole.merge(part)


def test_the_lef_carries_top_metal_of_a_pin_and_of_an_inner_net() -> None:
    from libas.design import DESIGN, load
    from libas.cells.nbl_drv import PORTS
    drv = load(DESIGN).nbl_drv
    a = Assembly("boost", ("NBL_0",))
    nets = {port: port for port in PORTS}
    a.place(Placement(drv.drawing(), PORTS, "drv0", 0.0, 0.0, dict(nets, NBL="NBL_0")))
    a.place(Placement(drv.drawing(), PORTS, "drv1", 10.0, 0.0, dict(nets, NBL="inner_nbl")))
    a.own.pin("Metal2", 0.0, -1.0, 0.5, -0.5, "NBL_0")
    lef = a.lef()
    pin = lef[lef.index("  PIN NBL_0"):lef.index("  END NBL_0")]
    obs = lef[lef.index("  OBS"):]
    assert "LAYER TopMetal1" in pin and "LAYER TopMetal1" in obs
    assert obs.count("LAYER TopMetal1") == 1


def test_the_flat_lef_carries_a_placed_top_plate() -> None:
    plate = Drawing("plate")
    plate.rect(tech.TOPMETAL1, 0.0, 0.0, 2.0, 2.0, "A")
    plate.rect(tech.METAL1, 0.0, 0.0, 1.0, 0.5, "A")
    whole = Assembly("whole", ("top_a",))
    whole.place(Placement(drawing=plate, ports=("A",), instance="c0", x=1.0, y=0.0, nets={"A": "top_a"}))
    whole.own.pin("Metal1", 1.0, 0.0, 2.0, 0.5, "top_a")
    lef = whole.lef()
    pin = lef[lef.index("  PIN top_a\n"):lef.index("  END top_a\n")]
    assert "LAYER TopMetal1 ;\n        RECT 1 0 3 2 ;" in pin


def test_a_merged_part_takes_the_assemblys_net_names() -> None:
    part = Assembly("part", ("top_a",))
    part.place(placed(instance="p0", x=10.0))
    part.own.rect((10, 0), 0.0, 0.0, 1.0, 1.0, "top_a")
    part.own.rect((10, 0), 2.0, 0.0, 3.0, 1.0, "inner")
    whole = Assembly("whole", ("BUS[0]",))
    whole.merge(part, {"top_a": "BUS[0]"})
    assert {r.net for r in whole.own.rects} == {"BUS[0]", "inner"}
    assert "BUS[0]" in whole.placements[0].nets.values() and "top_a" not in whole.placements[0].nets.values()
    assert part.placements[0].nets != whole.placements[0].nets
