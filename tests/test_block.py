"""The block generator (libas.block): fields, ports, instances, emission, the joins between tiles and
the finished block's periphery, trunks and pins."""

from __future__ import annotations

import dataclasses
import itertools
import math
import re
from pathlib import Path

import gdstk
import pytest

from libas import cli, design, tech
from libas.block import Block, _Array, _Block, bitline_nets, word_line_net
from libas.devices import FieldError
from tests.test_colgroup import crowding

DESIGN = design.load(design.DESIGN)


@pytest.fixture(scope="module")
def array16() -> _Array:
    return _Array(Block(), DESIGN)


@pytest.fixture(scope="module")
def flat16(array16):
    return array16.assembly.flat()


# Fields

@pytest.mark.parametrize("fields, named", [
    ({"rows": 0}, "rows"),
    ({"rows": -16}, "rows"),
    ({"rows": 1.5}, "rows"),
    ({"rows": True}, "rows"),
    ({"cols": 0}, "cols"),
    ({"cols": 6}, "cols"),
    ({"cols": 17}, "cols"),
    ({"mux": 2, "cols": 16}, "mux"),
    ({"mux": 8, "cols": 16}, "mux"),
    ({"mux": 0}, "mux"),
    ({"name": "sram16x16"}, "libas_"),
])
def test_bad_fields_are_refused(fields, named) -> None:
    with pytest.raises(FieldError, match=named):
        Block(**fields)


@pytest.mark.parametrize("rows, cols", [(1, 4), (16, 4), (16, 16), (3, 8)])
def test_good_fields_are_taken(rows, cols) -> None:
    block = Block(rows, cols, 4, "libas_trial")
    assert (block.rows, block.cols, block.bits) == (rows, cols, cols // 4)


# Ports and nets

def test_block_ports_follow_the_pin_table() -> None:
    ports = Block().ports()
    assert ports[:3] == ("VDD", "VSS", "SLEEP")
    assert ports[3:19] == tuple(f"RSEL[{bit}]" for bit in range(15, -1, -1))
    assert ports[19:23] == ("CSEL[3]", "CSEL[2]", "CSEL[1]", "CSEL[0]")
    assert ports[23:28] == ("PRE_N", "REN", "WE", "BOOST_EN", "SEN")
    assert ports[28:36] == ("DIN[3]", "DIN[2]", "DIN[1]", "DIN[0]", "DOUT[3]", "DOUT[2]", "DOUT[1]", "DOUT[0]")
    assert ports[36:] == ("VWL", "NBL[3]", "NBL[2]", "NBL[1]", "NBL[0]", "WLMON", "BLMON", "BLBMON")
    trim = Block(16, 4, 4, "libas_sram16x4").ports()
    assert "DIN[0]" in trim and "DIN[1]" not in trim and "NBL[0]" in trim and len(trim) == len(ports) - 9


def test_array_ports() -> None:
    ports = Block().array_ports()
    assert ports[:4] == ("VDD", "VSS", "VDDP", "SLEEP")
    assert ports[4:20] == tuple(f"RSEL[{bit}]" for bit in range(15, -1, -1))
    assert ports[20:23] == ("REN", "VWL", "WLMON")
    assert ports[23:27] == ("BL0", "BLB0", "BL1", "BLB1")
    assert ports[-4:] == ("BL14", "BLB14", "BLMON", "BLBMON")
    assert len(ports) == 55 and len(set(ports)) == 55


def test_the_far_row_and_column_are_the_monitors() -> None:
    assert word_line_net(15, 16) == "WLMON" and word_line_net(14, 16) == "WL14" and word_line_net(0, 16) == "WL0"
    assert bitline_nets(15, 16) == ("BLMON", "BLBMON") and bitline_nets(3, 4) == ("BLMON", "BLBMON")
    assert bitline_nets(14, 16) == ("BL14", "BLB14") and bitline_nets(0, 16) == ("BL0", "BLB0")


# SPICE

def instances(spice: str) -> list[list[str]]:
    return [line.split() for line in spice.splitlines() if line.startswith("X")]


@pytest.mark.parametrize("rows, cols", [(16, 16), (16, 4), (3, 8)])
def test_instance_counts(rows, cols) -> None:
    lines = instances(Block(rows, cols, 4).array(DESIGN).spice("t"))
    count = {name: sum(1 for line in lines if line[-1] == name)
             for name in ("libas_bitcell", "libas_wl_drv", "libas_lwl_gen")}
    assert count == {"libas_bitcell": rows * cols, "libas_wl_drv": rows, "libas_lwl_gen": 1}
    assert len(lines) == rows * cols + rows + 1
    assert len({line[0] for line in lines}) == len(lines)


def test_subcircuit_has_no_multiplier_and_every_row_its_own_word_line(array16) -> None:
    spice = array16.assembly.spice("t")
    assert "m=" not in spice.lower()
    assert spice.splitlines()[1] == ".subckt libas_array16x16 " + " ".join(Block().array_ports())
    lines = instances(spice)
    for row in range(16):
        wl = word_line_net(row, 16)
        on_it = [line[0] for line in lines if wl in line[1:-1]]
        assert sorted(on_it) == sorted([f"Xdrv_{row}"] + [f"Xbit_{row}_{col}" for col in range(16)])
    cell = next(line for line in lines if line[0] == "Xbit_15_15")
    assert cell[1:] == ["BLMON", "BLBMON", "WLMON", "VDD", "VSS", "Q_15_15", "QB_15_15", "libas_bitcell"]
    assert next(line for line in lines if line[0] == "Xdrv_3")[1:] == \
        ["RSEL[3]", "SLEEP", "WL3", "VDDP", "VWL", "VSS", "libas_wl_drv"]


# Emission

def test_emission_is_byte_identical() -> None:
    first = Block(4, 4, 4, "libas_trial").views(DESIGN)
    second = Block(4, 4, 4, "libas_trial").views(design.load(design.DESIGN))
    assert set(first) == {Path("spice/libas_trial.spice"), Path("gds/libas_trial.gds"), Path("lef/libas_trial.lef")}
    assert first == second


def test_build_writes_the_block_and_its_trim(tmp_path: Path) -> None:
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    for view in ("spice", "gds", "lef"):
        for name in ("libas_sram16x16", "libas_sram16x4"):
            assert (tmp_path / view / f"{name}.{view}").is_file()
        assert not (tmp_path / view / f"libas_array16x16.{view}").exists()


def test_gds_places_each_cell_by_reference(tmp_path: Path) -> None:
    trim = Block(16, 4, 4, "libas_sram16x4")
    path = tmp_path / "trim.gds"
    path.write_bytes(trim.views(DESIGN)[Path("gds/libas_sram16x4.gds")])
    library = gdstk.read_gds(str(path))
    assert sorted(c.name for c in library.cells) == sorted(["libas_sram16x4", *(cell.name for cell in DESIGN.cells())])
    top = next(c for c in library.cells if c.name == "libas_sram16x4")
    names = [ref.cell.name for ref in top.references]
    assert names.count("libas_bitcell") == 64 and names.count("libas_wl_drv") == 16 and names.count("libas_lwl_gen") == 1
    assert names.count("libas_precharge") == 4 and names.count("libas_header") == 1
    assert sum(ref.x_reflection for ref in top.references) == 8 * 4 + 8
    labels = {label.text for label in top.labels}
    assert labels == set(trim.ports())


def test_lef_is_a_block_with_every_port(array16) -> None:
    lef = array16.assembly.lef()
    assert "  CLASS BLOCK ;" in lef
    pins = {line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")}
    assert pins == set(Block().array_ports())
    vwl = lef[lef.index("  PIN VWL\n"):lef.index("  END VWL\n")]
    assert "LAYER TopMetal1 ;" in vwl


# Floorplan and joins

def test_pins_sit_at_their_edges(array16, flat16) -> None:
    x0, y0, x1, y1 = flat16.bbox()
    pins = {}
    for pin in array16.own.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert set(pins) == set(Block().array_ports())
    for row in range(16):
        (rsel,) = pins[f"RSEL[{row}]"]
        assert rsel.metal == "Metal3" and rsel.rect.x0 == x0
    assert pins["REN"][0].rect.x0 == x0
    (wlmon,) = pins["WLMON"]
    assert wlmon.metal == "Metal3" and wlmon.rect.x1 == array16.array_x1
    for net in ("BL0", "BLB14"):
        (bottom,) = pins[net]
        assert bottom.rect.y0 == array16.row_y
    for net in ("BLMON", "BLBMON"):
        assert sorted(p.rect.y0 for p in pins[net])[0] == array16.row_y
        assert max(p.rect.y1 for p in pins[net]) == pytest.approx(array16.tie_edge(15)[0])
    for port in ("VDD", "VSS", "VDDP", "VWL", "SLEEP"):
        assert max(p.rect.y1 for p in pins[port]) >= array16.tie_edge(15)[0] - 1e-9
    assert {pin.metal for pin in array16.own.pins} == {"Metal2", "Metal3"}


def test_word_lines_meet_their_drivers(array16) -> None:
    for row, driver in enumerate(array16.drivers):
        drv = driver.pin("WL")[0]
        cell = array16.cells[row][0].pin("WL")[0]
        assert drv.x1 == cell.x0 and (drv.y0, drv.y1) == (cell.y0, cell.y1)


def test_rows_alternate_and_pairs_abut_at_the_nwell(array16) -> None:
    pitch = array16.pitch_y
    for row in range(16):
        edge, sense = array16.tie_edge(row)
        assert sense == (-1 if row % 2 else 1)
        assert array16.cells[row][0].x_reflection == bool(row % 2)
    for row in range(0, 16, 2):
        assert array16.tie_edge(row + 1)[0] - array16.tie_edge(row)[0] == pytest.approx(2 * pitch)
    for row in range(1, 15, 2):
        assert array16.tie_edge(row + 1)[0] - array16.tie_edge(row)[0] == pytest.approx(array16.tie_gap)


def spacing(a, b) -> float:
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0.0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0.0)
    return (dx * dx + dy * dy) ** 0.5


@pytest.mark.parametrize("layer, space", [(tech.CONT, tech.CONT_SPACE), (tech.VIA1, tech.VIA_SPACE),
                                          (tech.VIA2, tech.VIA_SPACE)])
def test_cuts_of_neighbouring_tiles_keep_their_spacing(array16, flat16, layer, space) -> None:
    # Rows 1 and 2 face each other across their ties; the drivers and columns 0 to 2 abut.
    edge = array16.tie_edge(1)[0]
    x1 = array16.array_x + 3 * array16.pitch_x
    cuts = {r for r in flat16.rects if r.layer == layer and r.x0 < x1 and abs(r.y0 - edge) < 1.5}
    assert len(cuts) >= 8
    for a, b in itertools.combinations(cuts, 2):
        if (a.x0, a.y0) != (b.x0, b.y0):
            assert spacing(a, b) >= space - 1e-9, (a, b)


def test_the_tie_gap_is_the_least_that_clears_the_cuts(array16) -> None:
    assert array16.tie_gap == pytest.approx(0.05)


def lowered(drawing, layer, dy):
    """The drawing with its cuts on one layer near the tie edge moved down by dy."""
    moved = [dataclasses.replace(r, y0=round(r.y0 - dy, 4), y1=round(r.y1 - dy, 4))
             if r.layer == layer and r.y0 < 0.3 else r for r in drawing.rects]
    drawing.rects = moved
    return drawing


@pytest.mark.parametrize("bit_dy, drv_dy, gap", [(0.02, 0.0, 0.08), (0.0, 0.025, 0.10), (0.02, 0.025, 0.10),
                                                 (0.045, 0.025, 0.13)])
def test_the_tie_gap_follows_the_closer_cuts(bit_dy, drv_dy, gap) -> None:
    trial = dataclasses.replace(
        DESIGN, bitcell=Stub(DESIGN.bitcell, drawing=lowered(DESIGN.bitcell.drawing(), tech.CONT, bit_dy)),
        wl_drv=Stub(DESIGN.wl_drv, drawing=lowered(DESIGN.wl_drv.drawing(), tech.VIA1, drv_dy)))
    assert _Array(Block(2, 4, 4), trial).tie_gap == pytest.approx(gap)


# Inputs that must fail

class Stub:
    """A cell whose drawing or height is given."""

    def __init__(self, cell, drawing=None, height=None):
        self.cell, self.name = cell, cell.name
        self._drawing, self._height = drawing, height

    def drawing(self):
        return self._drawing or self.cell.drawing()

    def drawn_height(self):
        return self._height if self._height is not None else self.cell.drawn_height()


@pytest.mark.parametrize("height, fails", [(3.37, False), (3.375, True), (3.5, True)])
def test_a_row_driver_taller_than_the_row_is_refused(height, fails) -> None:
    trial = dataclasses.replace(DESIGN, wl_drv=Stub(DESIGN.wl_drv, height=height))
    if fails:
        with pytest.raises(FieldError, match="over the bit-cell row"):
            Block(2, 4, 4).array(trial)
    else:
        Block(2, 4, 4).array(trial)


def driver_line_gaps(array, port: str) -> list[tuple[float, float]]:
    """Stretches of the row periphery's Metal2 line of port, from row 0's tie edge up to the last row's,
    that no Metal2 shape of that net covers."""
    line = array.wl_drv_pin(port)
    x0, x1 = array.drv_x + line.x0, array.drv_x + line.x1
    pieces = sorted((r.y0, r.y1) for r in array.assembly.flat().rects
                    if r.layer == tech.METAL2 and r.net == port and r.x0 <= x0 + 1e-9 and r.x1 >= x1 - 1e-9)
    bottom, top = array.tie_edge(0)[0], array.tie_edge(array.block.rows - 1)[0]
    gaps, reach = [], bottom
    for y0, y1 in pieces:
        if y0 > reach + 1e-9 and y0 < top:
            gaps.append((reach, y0))
        reach = max(reach, y1)
    if reach < top - 1e-9:
        gaps.append((reach, top))
    return gaps


@pytest.mark.parametrize("pd_w", [0.4, 0.8])
def test_driver_lines_run_the_bit_cell_pitch(pd_w) -> None:
    # pd_w = 0.8 um draws the bit cell 0.4 um taller than the row driver's own pitch.
    trial = dataclasses.replace(DESIGN, bitcell=dataclasses.replace(DESIGN.bitcell, pd_w=pd_w))
    array = _Array(Block(4, 4, 4), trial)
    assert (array.pitch_y > array.wl_drv_pin("VSS").y1 + 0.3) == (pd_w == 0.8)
    for port in ("VSS", "VDDP", "VWL", "SLEEP"):
        assert driver_line_gaps(array, port) == []


def test_a_bit_cell_without_its_tie_is_refused() -> None:
    drawing = DESIGN.bitcell.drawing()
    drawing.rects = [r for r in drawing.rects if not (r.layer == tech.ACTIV and r.net == "VSS")]
    trial = dataclasses.replace(DESIGN, bitcell=Stub(DESIGN.bitcell, drawing=drawing))
    with pytest.raises(FieldError, match="no VSS shape"):
        Block(2, 4, 4).array(trial)


def test_a_bit_cell_off_its_origin_is_refused() -> None:
    drawing = DESIGN.bitcell.drawing()
    drawing.rects = [dataclasses.replace(r, x0=r.x0 + 0.5, x1=r.x1 + 0.5) for r in drawing.rects]
    trial = dataclasses.replace(DESIGN, bitcell=Stub(DESIGN.bitcell, drawing=drawing))
    with pytest.raises(FieldError, match="not from its origin"):
        Block(2, 4, 4).array(trial)


# The finished block

BLOCKS = {"libas_sram16x16": Block(), "libas_sram16x4": Block(16, 4, 4, "libas_sram16x4")}


@pytest.fixture(scope="module", params=sorted(BLOCKS))
def finished(request) -> _Block:
    return _Block(BLOCKS[request.param], DESIGN)


@pytest.mark.parametrize("rows, cols", [(16, 16), (16, 4), (4, 8)])
def test_block_instance_counts(rows, cols) -> None:
    lines = instances(Block(rows, cols, 4, "libas_trial").assembly(DESIGN).spice("t"))
    bits = cols // 4
    expected = {"libas_bitcell": rows * cols, "libas_wl_drv": rows, "libas_lwl_gen": 1, "libas_header": 1,
                "libas_precharge": cols, "libas_colmux4": bits, "libas_sense_amp": bits, "libas_write_drv": bits,
                "libas_nbl_drv": bits}
    assert {name: sum(1 for line in lines if line[-1] == name) for name in expected} == expected
    assert len(lines) == sum(expected.values())
    assert len({line[0] for line in lines}) == len(lines)


def test_spice_ports_are_the_blocks(finished) -> None:
    block = finished.block
    spice = finished.assembly.spice("t")
    assert spice.splitlines()[1] == f".subckt {block.name} " + " ".join(block.ports())
    assert "m=" not in spice.lower()


def test_the_column_periphery_takes_the_blocks_net_names(finished) -> None:
    lines = instances(finished.assembly.spice("t"))
    nets = {net for line in lines for net in line[1:-1]}
    assert not {net for net in nets if re.fullmatch(r"(BL|BLB|CSEL|DIN|DOUT|NBL)_\d+", net)}
    cols = finished.block.cols
    last = next(line for line in lines if line[0] == f"Xprecharge_{cols - 1}")
    assert last[1:3] == ["BLMON", "BLBMON"]
    first = next(line for line in lines if line[0] == "Xprecharge_0")
    assert first[1:3] == ["BL0", "BLB0"]
    mux = next(line for line in lines if line[0] == "Xcolmux_0")
    assert [f"CSEL[{k}]" for k in range(4)] == [net for net in mux[1:-1] if net.startswith("CSEL")]


def test_every_mux_is_on_the_blocks_pre_n(finished) -> None:
    lines = instances(finished.assembly.spice("t"))
    muxes = [line for line in lines if line[-1] == "libas_colmux4"]
    assert len(muxes) == finished.block.bits
    for line in muxes:
        assert line[13] == "PRE_N"


def test_lef_has_every_port_and_no_other(finished) -> None:
    lef = finished.assembly.lef()
    assert "  CLASS BLOCK ;" in lef
    pins = {line.split()[1] for line in lef.splitlines() if line.startswith("  PIN ")}
    assert pins == set(finished.block.ports())
    assert "VDDP" not in pins


def test_pins_sit_at_the_block_edges(finished) -> None:
    x0, y0, x1, y1 = finished.assembly.flat().bbox()
    assert (x0, y0) == (0.0, 0.0)
    pins = {}
    for pin in finished.own.pins:
        pins.setdefault(pin.net, []).append(pin)
    assert set(pins) == set(finished.block.ports())
    for bit in range(finished.block.bits):
        for name in ("DIN", "DOUT", "NBL"):
            (pin,) = pins[f"{name}[{bit}]"]
            assert pin.rect.y0 == y0 and pin.metal == "Metal2"
    for name in ("PRE_N", "WE", "BOOST_EN", "SEN", "CSEL[0]", "CSEL[3]"):
        (pin,) = pins[name]
        assert pin.rect.x1 == pytest.approx(x1) and pin.metal == "Metal3"
    for name in ("REN", "RSEL[0]", "RSEL[15]"):
        assert pins[name][0].rect.x0 == x0
    for name in ("BLMON", "BLBMON"):
        (pin,) = pins[name]
        assert pin.rect.y1 == pytest.approx(finished.tie_edge(15)[0])


def test_row_0_stands_on_the_column_groups(finished) -> None:
    top = max(p.y + p.drawing.bbox()[3] for p in finished.assembly.placements if p.drawing.name == "libas_precharge")
    assert finished.row_y == pytest.approx(finished.group_height)
    assert finished.row_y > top


def test_generator_and_header_stay_left_of_the_column_periphery(finished) -> None:
    cells = {p.instance: p.rects() for p in finished.assembly.placements if p.instance in ("lwl", "header")}
    for shapes in cells.values():
        assert max(r.x1 for r in shapes) <= finished.array_x - 0.6
    assert max(r.y1 for r in cells["header"]) < min(r.y0 for r in cells["lwl"])


def cuts_at(assembly, layer, net):
    return [r for r in assembly.own.rects if r.layer == layer and r.net == net]


def test_every_column_and_group_is_on_the_trunks(finished) -> None:
    block = finished.block
    vddp = cuts_at(finished.assembly, tech.VIA1, "VDDP")
    strap_x = [round(finished.array_x + col * 3.36 + 1.355, 3) for col in range(block.cols)]
    assert sorted({round((r.x0 + r.x1) / 2, 3) for r in vddp} & set(strap_x)) == strap_x
    vss = [r for r in cuts_at(finished.assembly, tech.VIA3, "VSS") if r.x0 > finished.array_x]
    assert len({round((r.x0 + r.x1) / 2, 3) for r in vss}) == block.bits
    vdd = cuts_at(finished.assembly, tech.VIA3, "VDD")
    assert len(vdd) >= 3


def test_own_routing_keeps_its_space_from_every_other_net(finished) -> None:
    flat = finished.assembly.flat().rects
    low = finished.row_y + 1.0
    own = [r for r in finished.own.rects if r.y0 < low]
    near = [q for q in flat if q.y0 < low + 1.0]
    assert crowding(own, near) == []


def taller_generator(top: float):
    """libas_lwl_gen with its VSS Metal5 plate, and so its top edge, raised to top."""
    drawing = DESIGN.lwl_gen.drawing()
    plate = max((r for r in drawing.rects if r.layer == tech.METAL5 and r.net == "VSS"), key=lambda r: r.width)
    drawing.rects = [dataclasses.replace(r, y1=top) if r == plate else r for r in drawing.rects]
    return dataclasses.replace(DESIGN, lwl_gen=Stub(DESIGN.lwl_gen, drawing=drawing))


@pytest.mark.parametrize("top, fails", [(21.56, False), (21.565, True)])
def test_a_generator_taller_than_the_column_periphery_is_refused(top, fails) -> None:
    trial = taller_generator(top)
    if fails:
        with pytest.raises(FieldError, match="taller than the column periphery"):
            Block(2, 4, 4, "libas_trial").assembly(trial)
    else:
        assert Block(2, 4, 4, "libas_trial").assembly(trial).name == "libas_trial"


def test_a_generator_without_its_vss_stack_is_refused() -> None:
    drawing = DESIGN.lwl_gen.drawing()
    drawing.rects = [r for r in drawing.rects if not (r.layer == tech.METAL4 and r.net == "VSS")]
    trial = dataclasses.replace(DESIGN, lwl_gen=Stub(DESIGN.lwl_gen, drawing=drawing))
    with pytest.raises(FieldError, match="no VSS shape"):
        Block(2, 4, 4, "libas_trial").assembly(trial)


@pytest.mark.parametrize("shift, fails", [(0.0, False), (-2.02, False), (-2.025, True)])
def test_the_vddp_riser_needs_room_left_of_the_generators_vss_stack(shift, fails) -> None:
    """The riser and M3.e on both of its sides end at x = 3.95 um in this design; the generator's
    own VSS stack starts at 5.97 um on Metal3."""
    drawing = DESIGN.lwl_gen.drawing()
    drawing.rects = [dataclasses.replace(r, x0=r.x0 + shift, x1=r.x1 + shift)
                     if r.layer == tech.METAL3 and r.net == "VSS" else r for r in drawing.rects]
    trial = dataclasses.replace(DESIGN, lwl_gen=Stub(DESIGN.lwl_gen, drawing=drawing))
    if fails:
        with pytest.raises(FieldError, match="no room for the VDDP riser"):
            Block(2, 4, 4, "libas_trial").assembly(trial)
    else:
        Block(2, 4, 4, "libas_trial").assembly(trial)
