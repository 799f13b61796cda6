"""Characterisation of the periphery cells on their extracted netlists (`signoff extract`), at tt
and at one extreme corner of the lock, one ngspice thread a run. Each case writes its figures to
build/char/<case>.txt, and the figures are printed with `pytest -s`.

  precharge   BL and BLB of 16 cells from 0 V to within 10 mV of VDDP: the time, at tt and fs_cold
              (mos_fs: the slow PMOS).
  colmux4     -250 mV on DL reaches BL0 within 10 mV on the NMOS path, at tt and sf_cold (slow NMOS).
  sense_amp   a 50 mV differential, DL higher and DL lower, gives the right DOUT, at tt and sf_cold.
  nbl_drv     the most negative bitline level against -VDD x Cboost / (Cboost + CBL) within 25 %, CBL
              the wiring of the extraction plus the junctions on the net (DR-7), at tt and sf_cold.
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
CELLS = ["libas_bitcell", "libas_precharge", "libas_colmux4", "libas_sense_amp", "libas_nbl_drv"]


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
    t, (bl, blb) = wave.read_wrdata(folder / "precharge.txt", 2)
    times = {name: wave.settle_time(t, v, figures["vddp_v"], 0.010, 0.15e-9) for name, v in (("BL", bl), ("BLB", blb))}
    name, slowest = wave.slowest(times)
    load = cbl.read(netlists["libas_bitcell"])
    cbl_ff = 16 * (cbl.wiring_cap(load, "BL") + cbl.junction_cap(load, "BL")) * 1e15
    record(f"precharge_{corner_name}", f"t_pre_ns = {slowest * 1e9:.3f} ({name}, within 10 mV of VDDP from PRE_N "
                                       f"reaching 0 V at 0.15 ns); bitline load {cbl_ff:.2f} fF (16 cells, wiring and "
                                       f"junctions at 0 V); ngspice's own crossing of BL {figures['t_bl_cross_ns']:.3f} ns")
    # BL rises monotonically, so its first crossing is its settling: the two readings agree to 5 ps.
    assert abs(times["BL"] * 1e9 - figures["t_bl_cross_ns"]) < 0.005


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
def test_mux_passes_minus_250_mv(netlists, corner_name: str) -> None:
    corner = sim.corner(corner_name)
    folder = OUT / f"colmux4_{corner_name}"
    cross = sim.run(folder, render("colmux4", corner=corner, netlists=netlists), ("t_bl0_cross_ns",))["t_bl0_cross_ns"]
    t, (bl0, dl) = wave.read_wrdata(folder / "colmux4.txt", 2)
    settle = wave.settle_time(t, bl0, -0.25, 0.010, 0.15e-9)
    record(f"colmux4_{corner_name}", f"BL0 {wave.level_at(t, bl0, t[-1]) * 1e3:.1f} mV at 5 ns; within 10 mV of "
                                     f"-250 mV {settle * 1e9:.3f} ns after CSEL0 reaches VDDP at 0.15 ns; ngspice's own "
                                     f"crossing of -240 mV {cross:.3f} ns")
    assert abs(settle * 1e9 - cross) < 0.005


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
@pytest.mark.parametrize("dl_high", [True, False])
def test_sense_amp_resolves_50_mv(netlists, corner_name: str, dl_high: bool) -> None:
    corner = sim.corner(corner_name)
    folder = OUT / f"sense_amp_{corner_name}_{'dl_high' if dl_high else 'dl_low'}"
    dout = sim.run(folder, render("sense_amp", corner=corner, netlists=netlists, dl_high=dl_high), ("dout_v",))["dout_v"]
    record(folder.name, f"DOUT {dout * 1e3:.0f} mV 1.5 ns after SEN rises (DL {'higher' if dl_high else 'lower'} by 50 mV)")
    assert wave.logic_level(dout, corner.vdd) == (1 if dl_high else 0)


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
