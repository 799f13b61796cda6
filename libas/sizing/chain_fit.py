"""Per-corner fit of the chain's thresholds: `python -m libas.sizing.chain_fit` writes chain_fit.toml."""

from __future__ import annotations

import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np
from scipy.optimize import least_squares

from .. import design as design_file
from .. import sim
from ..measure.snm import MeasureError
from .hand import ChainFit, HandError, Threshold, chain_dc_level

DECKS = Path(__file__).parent / "decks"
FIT = Path(__file__).parent / "chain_fit.toml"
CORNERS = ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold")
ROWS = 16
COLUMNS = 16

# Sweep grids: V_GS in 2 mV steps, the source-bulk bias and the rail in 50 mV steps.
VGS = (0.0, 1.2, 0.002)
VSB_HIGH, VSB_STEP = 1.0, 0.05
RAIL = (0.05, 1.2, 0.05)
ITERATIONS = 16
SETTLED_V = 1e-4


def render(deck: str, **values) -> str:
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(DECKS), undefined=jinja2.StrictUndefined)
    return env.get_template(f"{deck}.sp").render(**values)


def _table(path: Path, columns: int) -> np.ndarray:
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected rows of {columns} finite numbers, got shape {data.shape}")
    return data


def load_sweep(corner: sim.Corner, design: design_file.Design, folder: Path) -> np.ndarray:
    """Columns: rail volts, then the currents out of the rail into the bleeder, drv_n, clamp, drv_p,
    P1, and a pass gate on the 0 and the 1 side."""
    gen, drv, cell = design.lwl_gen, design.wl_drv, design.bitcell
    deck = render("load_sweep", corner=corner, bleed_w=gen.bleed_w, bleed_l=gen.bleed_l, drv_n_w=drv.drv_n_w,
                  drv_l=drv.l, clamp_w=drv.clamp_w, drv_p_w=drv.drv_p_w, p1_w=gen.p1_w, p1_l=gen.p1_l,
                  pg_w=cell.pg_w, pg_l=cell.pg_l, low=RAIL[0], high=RAIL[1], step=RAIL[2])
    sim.run(folder, deck, ())
    return _table(folder / "load_sweep.txt", 9)[:, 1:]


def draw_and_feed(loads: np.ndarray, rail: float) -> tuple[float, float]:
    """The operating current is what the load draws from the rail at DC with REN = 1 and one row
    selected: the bleeder, the selected driver's drv_n and clamp, and the gate current of the 16
    pass gates on the cells' 0 side. The feeds (P1 off and the 16 drv_p sources' junctions to VDDP)
    are returned beside it but not subtracted, because the equation needs a current through the
    chain. Where the feeds win the chain is cut off and the rail sits above the equation's level.
    """
    v = loads[:, 0]
    at = [float(np.interp(rail, v, loads[:, i])) for i in range(1, 8)]
    bleed, drv_n, clamp, drv_p, p1, gate_low, _gate_high = at
    draw = bleed + drv_n + clamp + COLUMNS * gate_low
    feed = -(p1 + ROWS * drv_p)
    if draw <= 0:
        raise MeasureError(f"the rail's load draws {draw:g} A at {rail:.3f} V, no current to fit at")
    return draw, feed


def chain_sweep(corner: sim.Corner, w: float, l: float, folder: Path) -> np.ndarray:
    """Columns: V_GS, V_SB, drain current of the diode-connected device."""
    deck = render("chain_sweep", corner=corner, w=w, l=l, vgs_low=VGS[0], vgs_high=VGS[1], vgs_step=VGS[2],
                  vsb_high=VSB_HIGH, vsb_step=VSB_STEP)
    sim.run(folder, deck, ())
    return _table(folder / "chain_sweep.txt", 4)[:, 1:]


def vgs_at(sweep: np.ndarray, current: float) -> tuple[np.ndarray, np.ndarray]:
    """V_GS that passes the current, at each source-bulk bias of the sweep."""
    vsb_values = np.unique(np.round(sweep[:, 1], 6))
    vsb, vgs = [], []
    for bias in vsb_values:
        rows = sweep[np.abs(sweep[:, 1] - bias) < 1e-6]
        rows = rows[np.argsort(rows[:, 0])]
        i = rows[:, 2]
        if not (i.min() < current < i.max()):
            continue
        log_i = np.log(np.maximum(i, 1e-30))
        rising = np.maximum.accumulate(log_i)
        vsb.append(bias)
        vgs.append(float(np.interp(math.log(current), rising, rows[:, 0])))
    if len(vsb) < 4:
        raise MeasureError(f"{current:g} A lies inside the sweep at only {len(vsb)} source-bulk biases")
    return np.array(vsb), np.array(vgs)


def fit_threshold(vsb: np.ndarray, vgs: np.ndarray) -> tuple[Threshold, float]:
    """Threshold and the largest residual in volts."""
    def residual(p):
        vt0, gamma, phi2 = p
        return vt0 + gamma * (np.sqrt(phi2 + vsb) - math.sqrt(phi2)) - vgs

    done = least_squares(residual, x0=(vgs[0], 0.2, 0.8), bounds=((-1.0, 0.0, 0.05), (2.0, 2.0, 3.0)))
    vt0, gamma, phi2 = (float(x) for x in done.x)
    return Threshold(vt0, gamma, phi2), float(np.max(np.abs(residual(done.x))))


def fit_corner(name: str, design: design_file.Design, folder: Path) -> dict:
    corner = sim.corner(name)
    gen = design.lwl_gen
    loads = load_sweep(corner, design, folder / "load")
    n1_sweep = chain_sweep(corner, gen.n1_w, gen.n1_l, folder / "n1")
    same = (gen.diode_w, gen.diode_l) == (gen.n1_w, gen.n1_l)
    diode_sweep = n1_sweep if same else chain_sweep(corner, gen.diode_w, gen.diode_l, folder / "diode")
    rail = corner.vdd - 0.3
    for _ in range(ITERATIONS):
        draw, feed = draw_and_feed(loads, rail)
        n1, n1_error = fit_threshold(*vgs_at(n1_sweep, draw))
        diode, diode_error = fit_threshold(*vgs_at(diode_sweep, draw))
        fit = ChainFit(name, draw, n1, diode)
        level = chain_dc_level(corner.vdd, gen.n_diodes, fit)
        if abs(level - rail) < SETTLED_V:
            break
        rail = level
    else:
        raise HandError(f"{name}: the rail's level and the operating current did not settle in {ITERATIONS} passes")
    return {"current_a": draw, "feed_a": feed, "level_v": level, "n1": n1, "n1_residual_v": n1_error,
            "diode": diode, "diode_residual_v": diode_error}


def write(fits: dict[str, dict], path: Path = FIT) -> None:
    lines = ["# Generated by `python -m libas.sizing.chain_fit` from single-device sweeps of the kit's models;",
             "# do not edit by hand. current_a is the load's draw at level_v, feed_a what P1 and the drv_p",
             "# junctions feed into the rail there; thresholds in V, V_T = vt0 + gamma (sqrt(phi2 + V_SB) - sqrt(phi2)).",
             ""]
    for name, fit in fits.items():
        lines += [f"[corner.{name}]",
                  f"current_a = {fit['current_a']:.4e}",
                  f"feed_a = {fit['feed_a']:.4e}",
                  f"level_v = {fit['level_v']:.4f}"]
        for part in ("n1", "diode"):
            t = fit[part]
            lines.append(f"{part} = {{ vt0 = {t.vt0:.5f}, gamma = {t.gamma:.5f}, phi2 = {t.phi2:.5f} }}")
            lines.append(f"{part}_residual_v = {fit[part + '_residual_v']:.5f}")
        lines.append("")
    path.write_text("\n".join(lines))


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m libas.sizing.chain_fit")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", type=Path, default=design_file.ROOT / "build" / "chain_fit")
    args = parser.parse_args(argv)
    design = design_file.load(design_file.DESIGN)
    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        runs = {name: pool.submit(fit_corner, name, design, args.out / name) for name in CORNERS}
        fits = {name: run.result() for name, run in runs.items()}
    write(fits)
    for name, fit in fits.items():
        print(f"{name}: {fit['level_v'] * 1e3:.1f} mV at {fit['current_a']:.3g} A drawn, {fit['feed_a']:.3g} A fed")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
