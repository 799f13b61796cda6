"""Characterisation of the periphery cells on their extracted netlists (`signoff extract`), at tt
and at one extreme corner of the lock, one ngspice thread a run. Each case writes its figures to
build/char/<case>.txt, and the figures are printed with `pytest -s`. Delays count from the 50 %
point of the control edge, read from the waveform, and each deck's own meas reading must agree with
the one in Python.
"""

from __future__ import annotations

import shutil
from pathlib import Path

import jinja2
import pytest

from libas import sim
from libas.measure import cbl, wave

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "periphery"
OUT = ROOT / "build" / "char"
CELLS = ["libas_bitcell", "libas_precharge", "libas_colmux4", "libas_sense_amp", "libas_nbl_drv", "libas_write_drv"]

# Limits
PRECHARGE_S = 1.0e-9        # the precharge phase of a 10 ns cycle
MUX_S = 0.5e-9              # well inside the word line's window
SENSE_S = 1.5e-9            # DOUT strobed this long after SEN
SENSE_FRACTION = 0.05       # of VDDP, from the rail DOUT should reach
WL_FALL_S = 2.0e-9          # the word line falls this long after BOOST_EN
BOOST_DEPTH = -0.080        # the nbl_undershoot row's shallow side
BOOST_BLEED = 0.10          # of the trough's magnitude, lost by the word line's fall


@pytest.fixture(scope="module")
def netlists() -> dict[str, Path]:
    # A fresh folder, so that make test prints only this run's figures.
    shutil.rmtree(OUT, ignore_errors=True)
    return sim.extract(CELLS, OUT / "extracted")


def render(bench: str, **values) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(BENCHES), undefined=jinja2.StrictUndefined)
    return env.get_template(f"{bench}.sp").render(**values)


def record(case: str, text: str) -> None:
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / f"{case}.txt").write_text(text + "\n")
    print(f"\n{case}: {text}")


@pytest.mark.parametrize("corner_name", ["tt", "fs_cold"])
def test_precharge_restores_the_bitlines(netlists, corner_name: str) -> None:
    corner = sim.corner(corner_name)
    folder = OUT / f"precharge_{corner_name}"
    figures = sim.run(folder, render("precharge", corner=corner, netlists=netlists), ("vddp_v", "t_bl_cross_ns"))
    t, (bl, blb, pre_n) = wave.read_wrdata(folder / "precharge.txt", 3)
    vddp = figures["vddp_v"]
    start = wave.crossing(t, pre_n, vddp / 2, "fall")
    lines = {"BL": bl, "BLB": blb}
    times = {name: wave.settle_time(t, v, vddp, 0.010, start) for name, v in lines.items()}
    name, slowest = wave.slowest(times)
    load = cbl.read(netlists["libas_bitcell"])
    cbl_ff = 16 * (cbl.wiring_cap(load, "BL") + cbl.junction_cap(load, "BL")) * 1e15
    record(f"precharge_{corner_name}", f"t_pre_ns = {slowest * 1e9:.3f} ({name}, within 10 mV of VDDP from PRE_N's "
                                       f"50 % point at {start * 1e9:.3f} ns; limit {PRECHARGE_S * 1e9:.1f} ns); bitline "
                                       f"load {cbl_ff:.2f} fF (16 cells, wiring and junctions at 0 V); ngspice's own "
                                       f"crossing of BL {figures['t_bl_cross_ns']:.3f} ns")
    # BL rises monotonically, so its first crossing is its settling: the two readings agree to 5 ps.
    assert abs(times["BL"] * 1e9 - figures["t_bl_cross_ns"]) < 0.005
    for name, v in lines.items():
        assert wave.settled_by(t, v, vddp, 0.010, start, PRECHARGE_S), f"{name} {times[name] * 1e9:.3f} ns"


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
def test_mux_passes_minus_250_mv(netlists, corner_name: str) -> None:
    corner = sim.corner(corner_name)
    folder = OUT / f"colmux4_{corner_name}"
    cross = sim.run(folder, render("colmux4", corner=corner, netlists=netlists), ("t_bl0_cross_ns",))["t_bl0_cross_ns"]
    t, (bl0, _dl, csel0) = wave.read_wrdata(folder / "colmux4.txt", 3)
    start = wave.crossing(t, csel0, corner.vdd / 2, "rise")
    settle = wave.settle_time(t, bl0, -0.25, 0.010, start)
    record(f"colmux4_{corner_name}", f"BL0 {wave.level_at(t, bl0, t[-1]) * 1e3:.1f} mV at 5 ns; within 10 mV of "
                                     f"-250 mV {settle * 1e9:.3f} ns after CSEL0's 50 % point at {start * 1e9:.3f} ns "
                                     f"(limit {MUX_S * 1e9:.1f} ns); ngspice's own crossing of -240 mV {cross:.3f} ns")
    assert abs(settle * 1e9 - cross) < 0.005
    assert wave.settled_by(t, bl0, -0.25, 0.010, start, MUX_S)


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
@pytest.mark.parametrize("dl_high", [True, False])
def test_sense_amp_resolves_50_mv(netlists, corner_name: str, dl_high: bool) -> None:
    corner = sim.corner(corner_name)
    folder = OUT / f"sense_amp_{corner_name}_{'dl_high' if dl_high else 'dl_low'}"
    deck = render("sense_amp", corner=corner, netlists=netlists, dl_high=dl_high)
    measured = sim.run(folder, deck, ("dout_v",))["dout_v"]
    t, (dout, sen) = wave.read_wrdata(folder / "sense_amp.txt", 2)
    start = wave.crossing(t, sen, corner.vdd / 2, "rise")
    level = wave.level_at(t, dout, start + SENSE_S)
    before = float(dout[t <= start].max())
    rail = corner.vdd if dl_high else 0.0
    record(folder.name, f"DOUT {level * 1e3:.1f} mV 1.5 ns after SEN's 50 % point at {start * 1e9:.3f} ns (DL "
                        f"{'higher' if dl_high else 'lower'} by 50 mV; limit within {SENSE_FRACTION * corner.vdd * 1e3:.0f} "
                        f"mV of {rail * 1e3:.0f} mV); ngspice's own reading {measured * 1e3:.1f} mV; "
                        f"at most {before * 1e3:.1f} mV before that point")
    assert abs(level - measured) < 0.001
    assert wave.near_rail(level, rail, corner.vdd, SENSE_FRACTION)
    # DOUT is gated by SEN, so it holds 0 until SEN rises.
    assert wave.near_rail(before, 0.0, corner.vdd, SENSE_FRACTION)


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
def test_nbl_against_the_hand_equation(netlists, corner_name: str) -> None:
    from libas.design import load
    design = load(ROOT / "design" / "sram16x16.toml")
    corner = sim.corner(corner_name)
    folder = OUT / f"nbl_drv_{corner_name}"
    sim.run(folder, render("nbl_drv", corner=corner, netlists=netlists), ())
    t, (bl, _k) = wave.read_wrdata(folder / "nbl_drv.txt", 2)
    simulated = wave.lowest(t, bl, 1.0e-9, t[-1])
    cell, drv = cbl.read(netlists["libas_bitcell"]), cbl.read(netlists["libas_nbl_drv"])
    c_bl = 16 * (cbl.wiring_cap(cell, "BL") + cbl.junction_cap(cell, "BL")) \
        + cbl.wiring_cap(drv, "NBL") + cbl.junction_cap(drv, "NBL")
    c_boost = cbl.cmim(design.nbl_drv.cboost_w, design.nbl_drv.cboost_l, corner.cap)
    hand = cbl.nbl_hand(corner.vdd, c_boost, c_bl)
    record(folder.name, f"NBL {simulated * 1e3:.1f} mV simulated, {hand * 1e3:.1f} mV by hand (Cboost "
                        f"{c_boost * 1e15:.2f} fF, CBL {c_bl * 1e15:.2f} fF); ratio {simulated / hand:.3f}")
    assert wave.within(simulated, hand, 0.25)


def test_cbl_reader_against_a_charge_simulation(netlists) -> None:
    """The CBL reader (wiring plus junctions) against the charge that a 10 mV/ns ramp of BL draws
    from 16 extracted cells at tt. The simulation also holds the pass gates' overlap to the word
    line and the cells' leakage, which the reader leaves out, so the reader may be lower; the
    bound catches a factor of 2 either way."""
    corner = sim.corner("tt")
    simulated = sim.run(OUT / "cbl_tt", render("cbl", corner=corner, netlists=netlists), ("cbl_ff",))["cbl_ff"]
    cell = cbl.read(netlists["libas_bitcell"])
    hand = 16 * (cbl.wiring_cap(cell, "BL") + cbl.junction_cap(cell, "BL")) * 1e15
    record("cbl_tt", f"CBL of 16 cells {hand:.2f} fF by the reader, {simulated:.2f} fF from the ramp's charge; "
                     f"ratio {hand / simulated:.3f}")
    assert 0.7 * simulated <= hand <= 1.1 * simulated


# Listed miss: at fs_hot the off cells' pass gates and the NBL driver's switch still bleed more
# than 10 % (signoff/pending, brief:periphery:boost_hold).
class BoostBleed(AssertionError):
    """The boost-hold limit missed; only this counts as the listed miss, so a crash still fails."""


# Strict, so that a pass would be seen; the run prints its figures in build/char/boost_hold_fs_hot.txt
FS_HOT_BLEED_MISS = pytest.mark.xfail(strict=True, raises=BoostBleed, reason="listed miss: at fs_hot BL0 loses more than 10 % of "
                                                          "its trough by the word line's fall (make pytest prints the figures)")


@pytest.mark.parametrize("corner_name", ["tt", pytest.param("fs_hot", marks=FS_HOT_BLEED_MISS)])
def test_boost_holds_until_the_word_line_falls(netlists, corner_name: str) -> None:
    """A write of 0 into column 0 through the write driver, the NBL driver and the mux into four
    columns of 16 cells, word lines off and every cell storing Q = 1. BL0 must reach the
    nbl_undershoot row's -80 mV and keep 90 % of its trough until the word line would fall, where
    the write margin is taken."""
    corner = sim.corner(corner_name)
    folder = OUT / f"boost_hold_{corner_name}"
    ngspice = sim.run(folder, render("boost_hold", corner=corner, netlists=netlists), ("bl0_least_v", "bl0_fall_v"))
    t, (bl0, nbl, boost_en) = wave.read_wrdata(folder / "boost_hold.txt", 3)
    start = wave.crossing(t, boost_en, corner.vdd / 2, "rise")
    fall = start + WL_FALL_S
    t_least, least = wave.trough(t, bl0, start, fall)
    later = wave.level_at(t, bl0, fall)
    bleed = later - least
    record(folder.name, f"BL0 trough {least * 1e3:.1f} mV at {t_least * 1e9:.3f} ns, {later * 1e3:.1f} mV when the "
                        f"word line would fall at {fall * 1e9:.3f} ns (BOOST_EN's 50 % point + 2 ns); NBL pin "
                        f"{wave.level_at(t, nbl, t_least) * 1e3:.1f} and {wave.level_at(t, nbl, fall) * 1e3:.1f} mV; "
                        f"bleed {bleed * 1e3:.1f} mV, {100 * bleed / abs(least):.1f} % of the trough (limits: trough at "
                        f"most {BOOST_DEPTH * 1e3:.0f} mV, bleed at most {100 * BOOST_BLEED:.0f} %); ngspice's own "
                        f"{ngspice['bl0_least_v'] * 1e3:.1f} and {ngspice['bl0_fall_v'] * 1e3:.1f} mV")
    assert abs(least - ngspice["bl0_least_v"]) < 0.001 and abs(later - ngspice["bl0_fall_v"]) < 0.001
    if not wave.boost_held(least, later, BOOST_DEPTH, BOOST_BLEED):
        raise BoostBleed(f"trough {least * 1e3:.1f} mV, bleed {bleed * 1e3:.1f} mV by {fall * 1e9:.3f} ns")
