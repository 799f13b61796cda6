"""The column group (libas.colgroup)."""

from __future__ import annotations

import dataclasses
import math
from pathlib import Path

import pytest

from libas import design as design_file
from libas import tech
from libas.colgroup import PITCH, WIDTH, ColGroup, bus, ports
from libas.devices import FieldError
from libas.place import Assembly

DESIGN = design_file.load(design_file.DESIGN)
METALS = {tech.METAL1: tech.M1_SPACE, tech.METAL2: tech.MX_SPACE, tech.METAL3: tech.MX_SPACE,
          tech.METAL4: tech.MX_SPACE, tech.METAL5: tech.MX_SPACE}
SHARED = ("PRE_N", *(bus("CSEL", k) for k in range(4)), "SEN", "WE", "BOOST_EN", "VDDP", "VSS")


def group(bit: int = 0, x0: float = 0.0, y0: float = 0.0) -> Assembly:
    return ColGroup(bit).assembly(DESIGN, x0, y0)


def crowding(shapes, others) -> list:
    """Pairs of metal shapes of different nets that touch or stand closer than their layer's space."""
    found = []
    for r in shapes:
        if r.layer not in METALS:
            continue
        for q in others:
            if q.layer != r.layer or q.net == r.net:
                continue
            gx, gy = max(r.x0 - q.x1, q.x0 - r.x1), max(r.y0 - q.y1, q.y0 - r.y1)
            if math.hypot(max(gx, 0), max(gy, 0)) < METALS[r.layer] - 1e-9:
                found.append((r, q))
    return found


@pytest.mark.parametrize("fields", [{"bit": -1}, {"bit": 1.0}, {"bit": "0"}, {"bit": True}, {"bit": 0, "mux": 3},
                                    {"bit": 0, "mux": 0}, {"bit": 0, "mux": 8}])
def test_bad_fields_are_refused(fields) -> None:
    with pytest.raises(FieldError, match="ColGroup"):
        ColGroup(**fields)


def test_the_last_bit_of_the_design_is_built_and_the_next_refused() -> None:
    assert len(group(bit=3).placements) == 8
    with pytest.raises(FieldError, match="bit = 4"):
        group(bit=4)


def test_a_design_with_another_mux_is_refused() -> None:
    with pytest.raises(FieldError, match="2:1"):
        ColGroup(0).assembly(dataclasses.replace(DESIGN, mux=2), 0.0, 0.0)


def test_instances_of_one_group() -> None:
    names = sorted(p.instance for p in group(bit=2).placements)
    assert names == ["colmux_2", "nbl_drv_2", "precharge_10", "precharge_11", "precharge_8", "precharge_9",
                     "sense_amp_2", "write_drv_2"]
    cells = sorted(p.drawing.name for p in group(bit=2).placements)
    assert cells.count("libas_precharge") == 4 and len(set(cells)) == 5


def test_nets_are_named_for_the_bit() -> None:
    part = group(bit=1)
    nets = {net for p in part.placements for net in p.nets.values()}
    assert nets == set(ports(1)) | {"DL_1", "DLB_1", "K_1"}
    mux = next(p for p in part.placements if p.instance == "colmux_1")
    assert [mux.nets[f"BL{k}"] for k in range(4)] == ["BL_4", "BL_5", "BL_6", "BL_7"]
    assert [mux.nets[f"CSEL{k}"] for k in range(4)] == ["CSEL_0", "CSEL_1", "CSEL_2", "CSEL_3"]
    assert {p.nets["BL"] for p in part.placements if p.drawing.name == "libas_precharge"} == {"BL_4", "BL_5", "BL_6", "BL_7"}
    assert ports(1)[-5:] == ("DIN_1", "DOUT_1", "NBL_1", "VDDP", "VSS")


def test_the_mux_takes_pre_n_from_the_precharge_row() -> None:
    """A Metal2 line from the mux's PRE_N pin up to a Via1 on the precharge row's PRE_N line."""
    part = group(bit=1, x0=WIDTH, y0=2.0)
    placed = {p.instance: p for p in part.placements}
    mux, pre = placed["colmux_1"], placed["precharge_4"]
    assert mux.nets["PRE_N"] == "PRE_N"
    pin, line = mux.pin("PRE_N")[0], pre.pin("PRE_N")[0]
    own = [r for r in part.own.rects if r.net == "PRE_N"]
    metal2 = [r for r in own if r.layer == tech.METAL2]
    assert any(r.x0 == pin.x0 and r.x1 == pin.x1 and r.y0 <= pin.y1 and r.y1 >= line.y1 for r in metal2)
    (cut,) = [r for r in own if r.layer == tech.VIA1]
    assert pin.x0 < cut.x0 < cut.x1 < pin.x1 and line.y0 <= (cut.y0 + cut.y1) / 2 <= line.y1
    assert any(r.layer == tech.METAL1 and r.x0 < cut.x0 and r.x1 > cut.x1 and r.y0 < cut.y0 and r.y1 > cut.y1
               for r in own)


def test_two_groups_merge_into_one_block() -> None:
    block = Assembly("block", tuple(dict.fromkeys(ports(0) + ports(1))))
    block.merge(group(0))
    block.merge(group(1, WIDTH))
    assert len(block.placements) == 16


def test_emission_is_byte_identical(tmp_path: Path) -> None:
    first, second = group(1, 5.0, 2.0), group(1, 5.0, 2.0)
    first.write_gds(tmp_path / "a.gds")
    second.write_gds(tmp_path / "b.gds")
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()
    assert first.spice("group") == second.spice("group")
    assert first.lef() == second.lef()


@pytest.mark.parametrize("x0, y0", [(0.0, 0.0), (2 * WIDTH, 7.5)])
def test_bitlines_leave_the_top_edge_over_the_bit_cells_lines(x0: float, y0: float) -> None:
    part = group(2, x0, y0)
    top = part.flat().bbox()[3]
    cell = {pin.net: pin.rect for pin in DESIGN.bitcell.drawing().pins}
    pins = {pin.net: pin.rect for pin in part.own.pins}
    for k, c in enumerate(range(8, 12)):
        for port in ("BL", "BLB"):
            pin = pins[bus(port, c)]
            assert pin.y1 == pytest.approx(top)
            assert (pin.x0, pin.x1) == pytest.approx((x0 + k * PITCH + cell[port].x0, x0 + k * PITCH + cell[port].x1))


def test_the_group_fills_its_pitch_from_its_corner() -> None:
    x0, y0, x1, y1 = group(1, WIDTH, 3.0).flat().bbox()
    assert (x0, y0, x1) == pytest.approx((WIDTH, 3.0, 2 * WIDTH))


def test_shared_lines_reach_both_sides_at_one_height() -> None:
    flat = group().flat()
    for net in SHARED:
        left = {(r.layer, r.y0, r.y1) for r in flat.rects if r.net == net and r.x0 <= 0.0 and r.layer in METALS}
        right = {(r.layer, r.y0, r.y1) for r in flat.rects if r.net == net and r.x1 >= WIDTH and r.layer in METALS}
        assert left & right, net


def test_bit_pins_sit_on_the_bottom_edge() -> None:
    pins = {pin.net: pin for pin in group(3, 0.0, 1.0).own.pins}
    for net in ("DIN_3", "DOUT_3", "NBL_3"):
        assert pins[net].rect.y0 == pytest.approx(1.0) and pins[net].metal == "Metal2"
    assert set(pins) == set(ports(3))


def test_a_vss_shield_runs_between_the_write_drivers_dlb_line_and_boost_en() -> None:
    """BOOST_EN rises as the boost starts; the Metal3 over the write driver's DLB line, along its
    whole length and up to the BOOST_EN track, is VSS alone."""
    part = group(bit=1, x0=WIDTH, y0=2.0)
    wd = next(p for p in part.placements if p.instance == "write_drv_1")
    dlb = max((r for r in wd.rects() if r.layer == tech.METAL3 and r.net == "DLB_1"), key=lambda r: r.width)
    boost = [r for r in part.own.rects if r.layer == tech.METAL3 and r.net == "BOOST_EN" and r.width >= WIDTH - 1e-9]
    assert len(boost) == 1
    between = [r for r in part.flat().rects if r.layer == tech.METAL3 and r.y0 >= dlb.y1 - 1e-9
               and r.y1 <= boost[0].y0 + 1e-9 and r.x1 > dlb.x0 and r.x0 < dlb.x1]
    assert {r.net for r in between} == {"VSS"}
    assert any(r.x0 <= dlb.x0 and r.x1 >= dlb.x1 for r in between)


def test_routing_keeps_its_space_from_every_other_net() -> None:
    part = group()
    assert crowding(part.own.rects, part.flat().rects) == []


def test_neighbouring_groups_keep_their_space_at_the_seam() -> None:
    left, right = group(0).flat().rects, group(1, WIDTH).flat().rects
    near = [r for r in left if r.x1 > WIDTH - 1.0]
    assert crowding(near, [q for q in right if q.x0 < WIDTH + 1.0]) == []


def test_the_crowding_check_finds_a_short_and_a_narrow_gap() -> None:
    part = group()
    line = next(r for r in part.own.rects if r.net == "SEN" and r.layer == tech.METAL3)
    short = dataclasses.replace(line, net="WE")
    narrow = dataclasses.replace(line, net="WE", y0=line.y1 + 0.2, y1=line.y1 + 0.4)
    wide = dataclasses.replace(line, net="WE", y0=line.y1 + 0.21, y1=line.y1 + 0.41)
    assert len(crowding([short], [line])) == 1
    assert len(crowding([narrow], [line])) == 1
    assert crowding([wide], [line]) == []
