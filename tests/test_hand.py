"""Hand equations of the lowered word line, the extracted readers of C_WL and C_res, and both
against ngspice on the extracted cells."""

from __future__ import annotations

import math
import shutil
import time
from pathlib import Path

import jinja2
import pytest

from libas import sim
from libas.measure import cbl
from libas.measure.snm import MeasureError
from libas.sizing import chain_fit, extracted
from libas.sizing.hand import (ChainFit, HandError, Threshold, access_level, chain_dc_level, compare,
                               load_chain_fit, reservoir_for)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "hand"
OUT = ROOT / "build" / "hand"
CELLS = ["libas_lwl_gen", "libas_wl_drv", "libas_bitcell"]
SIX = chain_fit.CORNERS
TT = sim.Corner("tt", "tt", 1.2, 27.0, "typ")
BODIES = {"VDDP": 1.2, "VSS": 0.0}


def near(expected: float, rel: float = 1e-9):
    return pytest.approx(expected, rel=rel, abs=0.0)


# Comparison

@pytest.mark.parametrize("factor", [1.24, 0.76, 1.0])
def test_compare_passes_inside_25_percent(factor: float) -> None:
    assert compare("wl_first_mv", 850.0 * factor, 850.0) == near(factor)


@pytest.mark.parametrize("factor", [1.26, 0.74])
def test_compare_fails_past_25_percent(factor: float) -> None:
    with pytest.raises(HandError, match=rf"hand {850.0 * factor:g} against bench 850"):
        compare("wl_first_mv", 850.0 * factor, 850.0)


@pytest.mark.parametrize("hand, bench", [(None, 850.0), (850.0, None), (math.nan, 850.0), (850.0, math.inf),
                                         ("850", 850.0), (850.0, "garbled"), (True, 850.0)])
def test_compare_refuses_missing_or_garbled_values(hand, bench) -> None:
    with pytest.raises(HandError):
        compare("wl_first_mv", hand, bench)


def test_compare_refuses_a_zero_bench() -> None:
    with pytest.raises(HandError, match="gave 0"):
        compare("vwl_dc_mv", 10.0, 0.0)


# Access level and reservoir

def test_access_level_by_hand() -> None:
    # 1.2 V x 20 / (20 + 10) = 0.8 V; the larger capacitance on the rail side gives the higher level.
    assert access_level(1.2, 20e-15, 10e-15) == near(0.8)
    assert access_level(1.2, 10e-15, 20e-15) == near(0.4)


def test_reservoir_for_the_target() -> None:
    # 7.5 fF x 0.85 / (1.2 - 0.85) = 18.214 fF, and it lands back on 0.85 V.
    c_res = reservoir_for(1.2, 7.5e-15, 0.85)
    assert c_res == near(18.2142857e-15, rel=1e-7)
    assert access_level(1.2, c_res, 7.5e-15) == near(0.85)


@pytest.mark.parametrize("vddp, c_res, c_wl", [(1.2, 0.0, 1e-15), (1.2, 1e-15, -1e-15), (0.0, 1e-15, 1e-15),
                                               (1.2, math.nan, 1e-15), (1.2, None, 1e-15)])
def test_access_level_refuses_bad_inputs(vddp, c_res, c_wl) -> None:
    with pytest.raises(HandError):
        access_level(vddp, c_res, c_wl)


@pytest.mark.parametrize("level", [1.2, 1.3, 0.0, -0.1])
def test_reservoir_for_refuses_a_level_outside_the_supply(level: float) -> None:
    with pytest.raises(HandError):
        reservoir_for(1.2, 7.5e-15, level)


# Chain level

def test_chain_level_without_body_effect() -> None:
    flat = Threshold(0.1, 0.0, 0.8)
    fit = ChainFit("tt", 1e-11, flat, Threshold(0.15, 0.0, 0.8))
    assert chain_dc_level(1.2, 1, fit) == near(0.95)
    assert chain_dc_level(1.2, 2, fit) == near(0.80)
    assert chain_dc_level(1.2, 0, fit) == near(1.10)


def test_chain_level_with_body_effect_by_hand() -> None:
    # vt0 0.1 V, gamma 0.2, phi2 0.64 V. N1's source x solves x = 1.2 - 0.1 - 0.2 (sqrt(0.64 + x) - 0.8):
    # with u = sqrt(0.64 + x), u^2 + 0.2 u - 1.9 = 0, u = 1.282027, x = 1.003595 V. The diode's source y
    # solves u^2 + 0.2 u - (1.003595 - 0.1 + 0.16 + 0.64) = 0, u = 1.209043, y = 0.821786 V.
    t = Threshold(0.1, 0.2, 0.64)
    fit = ChainFit("tt", 1e-11, t, t)
    assert chain_dc_level(1.2, 0, fit) == near(1.003595, rel=1e-6)
    assert chain_dc_level(1.2, 1, fit) == near(0.821786, rel=1e-6)
    level = chain_dc_level(1.2, 1, fit)
    assert level + t.at(level) == near(chain_dc_level(1.2, 0, fit))


@pytest.mark.parametrize("k", [-1, 1.0, True, "1"])
def test_chain_level_refuses_a_bad_diode_count(k) -> None:
    t = Threshold(0.1, 0.2, 0.64)
    with pytest.raises(HandError):
        chain_dc_level(1.2, k, ChainFit("tt", 1e-11, t, t))


def test_chain_level_without_headroom_fails() -> None:
    t = Threshold(0.5, 0.3, 0.64)
    with pytest.raises(HandError, match="no headroom"):
        chain_dc_level(1.2, 3, ChainFit("tt", 1e-11, t, t))


@pytest.mark.parametrize("fields", [(0.1, -0.2, 0.64), (0.1, 0.2, 0.0), (math.nan, 0.2, 0.64)])
def test_threshold_refuses_bad_fields(fields) -> None:
    with pytest.raises(HandError):
        Threshold(*fields)


def test_committed_chain_fit_holds_every_corner() -> None:
    for name in SIX:
        fit = load_chain_fit(chain_fit.FIT, name)
        assert fit.current > 0 and 0 < fit.n1.vt0 < 0.5


def test_chain_fit_file_faults(tmp_path: Path) -> None:
    with pytest.raises(HandError, match="no such file"):
        load_chain_fit(tmp_path / "none.toml", "tt")
    with pytest.raises(HandError, match="nokit"):
        load_chain_fit(chain_fit.FIT, "nokit")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[corner.tt\ncurrent_a = 1e-11\n")
    with pytest.raises(HandError):
        load_chain_fit(garbled, "tt")
    short = tmp_path / "short.toml"
    short.write_text("[corner.tt]\ncurrent_a = 1e-11\nn1 = { vt0 = 0.1, gamma = 0.2, phi2 = 0.6 }\n")
    with pytest.raises(HandError, match="lacks a field"):
        load_chain_fit(short, "tt")


# Extracted readers on the fixtures

# Gate charge by hand from the PSP parameters at tt (eps0 x 3.9 = 34.531 aF/um):
#   nmos W 0.2 um: overlap 34.531 x 0.21 x 0.020423 / 0.0022404 = 66.103 aF, fringe 0.2 fF/um x 0.19 um = 38 aF,
#                  104.103 aF a side; channel 34.531 x 0.21 x 0.037433 / 0.0022404 = 121.161 aF
#   nmos W 0.5 um: 0.51 um x 314.77 aF/um = 160.53 aF, fringe 98 aF: 258.53 aF a side
#   nmos W 0.3 um: 0.31 um x 314.77 aF/um =  97.58 aF, fringe 58 aF: 155.58 aF a side
#   pmos W 1 um:   34.531 x 0.985 x 0.016404 / 0.0019704 = 283.17 aF, fringe 0.1 fF/um x 1.015 um = 101.5 aF: 384.67 aF
OV_N02, CH_N02, OV_N05, OV_N03, OV_P1 = 104.103e-18, 121.161e-18, 258.53e-18, 155.58e-18, 384.67e-18


def fixture(name: str) -> cbl.Netlist:
    return cbl.read(CASES / f"{name}.spice")


def test_gate_charge_by_hand() -> None:
    cell = fixture("bitcell")
    gate = cell.devices[1]
    assert extracted.overlap_cap(gate, TT) == near(OV_N02, rel=1e-4)
    assert extracted.channel_cap(gate, TT) == near(CH_N02, rel=1e-4)
    # mos_ss thickens the oxide by 4 %, so the oxide terms fall by 1/1.04; the fringe stays.
    ss = sim.Corner("ss", "ss", 1.2, -40.0, "bcs")
    assert extracted.channel_cap(gate, ss) == near(CH_N02 / 1.04, rel=1e-4)


def test_word_line_cap_of_the_fixtures() -> None:
    load = extracted.word_line_cap(fixture("bitcell"), fixture("wl_drv"), TT, 0.8)
    # Per cell: 1 fF to VSS and 0.25 fF to BL (the 3 fF card lies inside WL), two gates' overlaps on
    # both sides, one channel. The driver: 0.5 fF to VSS (its card to VWL is left out), the drains of
    # drv_n, clamp and drv_p with one overlap each.
    assert load.parts["cell wiring"] == near(16 * 1.25e-15)
    assert load.parts["pass-gate overlap"] == near(16 * 4 * OV_N02, rel=1e-4)
    assert load.parts["pass-gate channel"] == near(16 * CH_N02, rel=1e-4)
    assert load.parts["driver wiring"] == near(0.5e-15)
    assert load.parts["driver overlap"] == near(OV_N05 + OV_N03 + OV_P1, rel=1e-4)
    assert 0.2e-15 < load.parts["driver junctions"] < 2e-15


def test_junctions_average_over_the_swing() -> None:
    driver = fixture("wl_drv")
    nmos = cbl.Netlist((driver.devices[0],), ())
    # A swing of no width is the junction at that bias; bulk on VSS, so the bias is the net's voltage.
    assert extracted.junctions(nmos, "WL", TT, (0.6, 0.6), BODIES) == near(cbl.junction_cap(nmos, "WL", 0.6))
    # Over 0 to 0.8 V each part averages to VBIR / ((1 - P) V) ((1 + V / VBIR)^(1 - P) - 1).
    j = cbl.JUNCAP["sg13_lv_nmos"]

    def mean(c, vbir, p, v=0.8):
        return c * vbir / ((1 - p) * v) * ((1 + v / vbir) ** (1 - p) - 1)

    by_hand = (mean(0.17e-12 * j.cjorbot, j.vbirbot, j.pbot) + mean(1.18e-6 * j.cjorsti, j.vbirsti, j.psti)
               + mean(0.5e-6 * j.cjorgat, j.vbirgat, j.pgat))
    assert extracted.junctions(nmos, "WL", TT, (0.0, 0.8), BODIES) == near(by_hand, rel=1e-5)
    # A PMOS drain on VDDP's NWell sees VDDP minus the net's voltage.
    pmos = cbl.Netlist((driver.devices[2],), ())
    assert extracted.junctions(pmos, "WL", TT, (0.2, 0.2), BODIES) == near(cbl.junction_cap(pmos, "WL", 1.0))


def test_reservoir_cap_of_the_fixtures() -> None:
    bcs = sim.Corner("sf_cold", "sf", 1.2, -40.0, "bcs")
    load = extracted.reservoir_cap(fixture("lwl_gen"), fixture("wl_drv"), bcs, 0.8)
    # 3 x 3 um at cap_bcs: 0.9 x 1.5 fF/um2 x 9 um2 + 40 aF/um x 12 um = 12.63 fF.
    assert load.parts["MIM"] == near(12.63e-15)
    assert load.parts["generator wiring"] == near(1.5e-15)
    # 0.875 fF a driver, less the selected driver's 0.25 fF to its own word line.
    assert load.parts["driver wiring"] == near(16 * 0.875e-15 - 0.25e-15)
    tt = extracted.reservoir_cap(fixture("lwl_gen"), fixture("wl_drv"), TT, 0.8)
    assert tt.parts["driver overlap"] == near(16 * OV_P1, rel=1e-4)
    assert tt.parts["MIM"] == near(13.98e-15)


def test_reservoir_without_its_card_fails(tmp_path: Path) -> None:
    text = (CASES / "lwl_gen.spice").read_text()
    bare = tmp_path / "bare.spice"
    bare.write_text(text.replace("Xcres VWL__a1 VSS cap_cmim w=3u l=3u\n", ""))
    with pytest.raises(MeasureError, match="0 cap_cmim"):
        extracted.reservoir_mim(cbl.read(bare), TT)
    double = tmp_path / "double.spice"
    double.write_text(text.replace("Xcres VWL__a1", "Xextra VWL VSS cap_cmim w=1u l=1u\nXcres VWL__a1"))
    with pytest.raises(MeasureError, match="2 cap_cmim"):
        extracted.reservoir_mim(cbl.read(double), TT)
    sizeless = tmp_path / "sizeless.spice"
    sizeless.write_text(text.replace("w=3u l=3u", "l=3u"))
    with pytest.raises(MeasureError, match="no w"):
        extracted.reservoir_mim(cbl.read(sizeless), TT)


def test_readers_refuse_bad_inputs(tmp_path: Path) -> None:
    cell, driver = fixture("bitcell"), fixture("wl_drv")
    for level in (0.0, 1.2, math.nan):
        with pytest.raises(MeasureError):
            extracted.word_line_cap(cell, driver, TT, level)
    with pytest.raises(MeasureError, match="nokit"):
        extracted.word_line_cap(cell, driver, sim.Corner("x", "nokit", 1.2, 27.0, "typ"), 0.8)
    one_gate = tmp_path / "one_gate.spice"
    one_gate.write_text((CASES / "bitcell.spice").read_text().replace("X1 Q WL BL", "X1 Q QB BL"))
    with pytest.raises(MeasureError, match="1 pass gates"):
        extracted.word_line_cap(cbl.read(one_gate), driver, TT, 0.8)
    odd = tmp_path / "odd.spice"
    odd.write_text("X0 WL sel_n VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.3u l=0.45u\n")
    with pytest.raises(MeasureError, match="sg13_hv_nmos"):
        extracted.junctions(cbl.read(odd), "WL", TT, (0.0, 0.8), BODIES)
    with pytest.raises(MeasureError, match="bulk"):
        extracted.junctions(driver, "WL", TT, (0.0, 0.8), {"VSS": 0.0})


# Against ngspice on the extracted cells

def render(deck: str, **values) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "libas" / "sizing" / "decks"),
                             undefined=jinja2.StrictUndefined)
    return env.get_template(f"{deck}.sp").render(**values)


def record(case: str, text: str) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{case}.txt").write_text(text + "\n")
    print(f"\n{case}: {text}")


@pytest.fixture(scope="module")
def netlists() -> dict[str, Path]:
    shutil.rmtree(OUT, ignore_errors=True)
    paths = sim.extract(CELLS, OUT / "extracted")
    return {cell: path.resolve() for cell, path in paths.items()}


def test_word_line_reader_against_a_ramp(netlists) -> None:
    """The reader's 16 cells against the charge that ramping their word line to 850 mV draws at tt.
    The bound catches a factor of 2 either way."""
    corner = sim.corner("tt")
    simulated = sim.run(OUT / "cwl_tt", render("cwl", corner=corner, netlists=netlists, level=0.85), ("cwl_ff",))["cwl_ff"]
    load = extracted.word_line_cap(cbl.read(netlists["libas_bitcell"]), cbl.read(netlists["libas_wl_drv"]), corner, 0.85)
    cells = sum(load.parts[p] for p in ("cell wiring", "pass-gate overlap", "pass-gate channel")) * 1e15
    record("cwl_tt", f"C_WL of 16 cells {cells:.2f} fF by the reader, {simulated:.2f} fF from the ramp's charge; "
                     f"ratio {cells / simulated:.3f}")
    assert 0.8 * simulated <= cells <= 1.25 * simulated


def test_chain_fit_file_is_what_the_generator_writes(tmp_path: Path) -> None:
    from libas.design import DESIGN, load
    fresh = chain_fit.fit_corner("tt", load(DESIGN), tmp_path)
    committed = load_chain_fit(chain_fit.FIT, "tt")
    assert fresh["current_a"] == near(committed.current, rel=1e-3)
    assert fresh["n1"].vt0 == pytest.approx(committed.n1.vt0, abs=1e-5)


@pytest.mark.six_corners
@pytest.mark.parametrize("corner_name", SIX)
def test_chain_level_against_the_extracted_generator(netlists, corner_name: str) -> None:
    corner = sim.corner(corner_name)
    from libas.design import DESIGN, load
    k = load(DESIGN).lwl_gen.n_diodes
    start = time.monotonic()
    simulated = sim.run(OUT / f"chain_dc_{corner_name}", render("chain_dc", corner=corner, netlists=netlists),
                        ("vwl_dc_mv", "wl_dc_mv"))["vwl_dc_mv"]
    fit = load_chain_fit(chain_fit.FIT, corner_name)
    hand = chain_dc_level(corner.vdd, k, fit) * 1e3
    record(f"chain_dc_{corner_name}", f"VWL {simulated:.1f} mV simulated with REN = 1, {hand:.1f} mV by hand "
                                      f"({fit.current:.3g} A); ratio {hand / simulated:.3f}; "
                                      f"{time.monotonic() - start:.1f} s")
    compare("vwl_dc_mv", hand, simulated)


@pytest.mark.six_corners
@pytest.mark.parametrize("corner_name", SIX)
def test_access_level_against_the_extracted_row(netlists, corner_name: str) -> None:
    corner = sim.corner(corner_name)
    start = time.monotonic()
    simulated = sim.run(OUT / f"access_{corner_name}", render("access", corner=corner, netlists=netlists),
                        ("wl_peak_mv", "vwl_before_mv"))["wl_peak_mv"]
    level, c_res, c_wl = extracted.hand_access_level(cbl.read(netlists["libas_lwl_gen"]),
                                                     cbl.read(netlists["libas_wl_drv"]),
                                                     cbl.read(netlists["libas_bitcell"]), corner)
    record(f"access_{corner_name}", f"word-line peak {simulated:.1f} mV simulated, {level * 1e3:.1f} mV by hand "
                                    f"(C_res {c_res.total * 1e15:.2f} fF, C_WL {c_wl.total * 1e15:.2f} fF); ratio "
                                    f"{level * 1e3 / simulated:.3f}; {time.monotonic() - start:.1f} s")
    compare("wl_peak_mv", level * 1e3, simulated)
