"""Write trip point of libas_bitcell against pg_w and pu_l, schematic and extracted.

    .venv/bin/python doc/studies/write_trip/sweep.py [--extracted LABEL ...]

Run from a worktree whose build/ is current (`.venv/bin/python -m libas build`). It writes sweep.txt
beside itself and keeps its run folders under build/sim/write_trip.
"""

from __future__ import annotations

import argparse
import dataclasses
import math
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import colgroup  # noqa: E402
from libas import design as design_file  # noqa: E402
from libas import sim  # noqa: E402
from libas.cells.bitcell import Bitcell  # noqa: E402
from libas.measure.snm import MeasureError, read_butterfly, snm  # noqa: E402

HERE = Path(__file__).resolve().parent
DECK = HERE / "trip.sp"
REPORT = HERE / "sweep.txt"
OUT = ROOT / "build" / "sim" / "write_trip"
CONFIG = "signoff/sram16x16.toml"
WORKERS = 2

CORNERS = ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot")
PG_WIDTHS = (0.2, 0.25, 0.3, 0.4)
PU_LENGTHS = (0.13, 0.18, 0.25, 0.35)
WRITE_LEVELS_MV = (800, 840, 880)
# Off the grid: pg_w 0.4 with the pu_l that keeps the cell at the column periphery's fixed pitch
# (colgroup.PITCH), because the block breaks at any other cell width.
PITCH_POINTS = ((0.4, 0.19),)

# Choice
FLIP_FLOOR_MV = -40.0
READ_SNM_FLOOR_MV = 180.0
CHOICE_LEVEL_MV = 840.0

# Word line today: C_WL of row 15 by the reader at tt, and the reservoir with the rail
C_WL_TODAY_FF = 28.6
C_RES_FF = 60.0
CELLS_PER_ROW = 16


# Figures ---------------------------------------------------------------------------------------

def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """BL, Q and QB of a wrdata bitline sweep (BL Q BL QB on each line)."""
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number}: not a number: {line!r}") from None
        if len(values) != 4 or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number}: expected four finite numbers: {line!r}")
        if values[0] != values[2]:
            raise MeasureError(f"{path}: line {number}: the two BL columns differ")
        rows.append(values)
    if len(rows) < 10:
        raise MeasureError(f"{path}: {len(rows)} points, fewer than 10")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) < 0.0):
        raise MeasureError(f"{path}: BL does not fall at every step")
    return data[:, 0], data[:, 1], data[:, 3]


def flip_voltage(bl: np.ndarray, q: np.ndarray, qb: np.ndarray) -> float | None:
    """BL in volts where Q falls through QB, linear between points; None if Q never falls that far.

    The sweep must start with the cell holding Q = 1 (Q - QB at least half the supply) and may
    cross only once, because a crossing back means the start state or the sweep is wrong.
    """
    difference = q - qb
    if not difference[0] >= 0.5 * bl[0]:
        raise MeasureError(f"the cell does not hold Q = 1 at BL = {bl[0]:.3f} V (Q {q[0]:.4f} V, QB {qb[0]:.4f} V)")
    above = difference > 0.0
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if len(changes) == 0:
        return None
    if len(changes) > 1:
        raise MeasureError(f"Q crosses QB {len(changes)} times")
    i = int(changes[0])
    fraction = difference[i] / (difference[i] - difference[i + 1])
    return float(bl[i] + fraction * (bl[i + 1] - bl[i]))


@dataclasses.dataclass(frozen=True)
class Point:
    pg_w: float
    pu_l: float

    @property
    def label(self) -> str:
        return f"pg{self.pg_w:g}_pu{self.pu_l:g}"

    def cell(self, base: Bitcell) -> Bitcell:
        return dataclasses.replace(base, pg_w=self.pg_w, pu_l=self.pu_l)


@dataclasses.dataclass(frozen=True)
class Result:
    point: Point
    corner: str
    flips_mv: dict[int, float | None]
    read_snm_mv: float
    hold_snm_mv: float
    unassisted_snm_mv: float
    cell_wl_ff: float


def figures(point: Point, corner: str, folder: Path, printed: dict[str, float]) -> Result:
    flips = {}
    for level in WRITE_LEVELS_MV:
        path = folder / f"bitline_{level}.txt"
        flip = flip_voltage(*read_sweep(path))
        flips[level] = None if flip is None else 1000.0 * flip
    return Result(point, corner, flips,
                  1000.0 * snm(read_butterfly(folder / "butterfly_read.txt")),
                  1000.0 * snm(read_butterfly(folder / "butterfly_hold.txt")),
                  1000.0 * snm(read_butterfly(folder / "butterfly_unassisted.txt")),
                  printed["cell_wl_ff"])


def flip_at(result: Result, level_mv: float) -> float | None:
    """V_flip at a word-line level between or beyond the swept ones, on the line through the two
    nearest sweep levels. V_flip follows the word line almost volt for volt, so a short
    extrapolation is safe."""
    if any(result.flips_mv[level] is None for level in WRITE_LEVELS_MV):
        return None
    levels = sorted(WRITE_LEVELS_MV, key=lambda level: (abs(level - level_mv), level))[:2]
    low, high = sorted(levels)
    slope = (result.flips_mv[high] - result.flips_mv[low]) / (high - low)
    return result.flips_mv[low] + slope * (level_mv - low)


def worst_flip(results: list[Result], level_mv: float = CHOICE_LEVEL_MV) -> float | None:
    """Lowest V_flip over the results at one word-line level; None if any cell did not flip."""
    if not results:
        raise ValueError("no results")
    flips = [flip_at(result, level_mv) for result in results]
    return None if any(flip is None for flip in flips) else min(flips)


def meets(results: list[Result], level_mv: float = CHOICE_LEVEL_MV) -> bool:
    flip = worst_flip(results, level_mv)
    return flip is not None and flip >= FLIP_FLOOR_MV and min(r.read_snm_mv for r in results) >= READ_SNM_FLOOR_MV


def ranked(by_point: dict[Point, list[Result]], areas: dict[Point, float],
           levels_mv: dict[Point, float] | None = None) -> list[Point]:
    """Points that meet the choice, smallest area first, then the highest worst V_flip. With
    levels_mv each point is judged at its own word-line level instead of CHOICE_LEVEL_MV."""
    def level(point: Point) -> float:
        return CHOICE_LEVEL_MV if levels_mv is None else levels_mv[point]

    passing = [point for point, results in by_point.items() if meets(results, level(point))]
    return sorted(passing, key=lambda point: (areas[point], -worst_flip(by_point[point], level(point)),
                                              point.pg_w, point.pu_l))


def access_level(vddp: float, c_wl_ff: float, c_res_ff: float = C_RES_FF) -> float:
    return vddp * c_res_ff / (c_res_ff + c_wl_ff)


def own_levels(by_point: dict[Point, list[Result]], today: Point, vddp: float) -> dict[Point, float]:
    """Write level of each point in mV: CHOICE_LEVEL_MV moved by the hand equation's change for
    the row's extra pass-gate load at tt, with C_res as today."""
    def cell(point: Point) -> float:
        return next(r.cell_wl_ff for r in by_point[point] if r.corner == "tt")

    before = access_level(vddp, C_WL_TODAY_FF)
    return {point: CHOICE_LEVEL_MV + 1000.0 * (access_level(
        vddp, C_WL_TODAY_FF + CELLS_PER_ROW * (cell(point) - cell(today))) - before) for point in by_point}


# Runs ------------------------------------------------------------------------------------------

def header(corner: str) -> str:
    """The kit's model lines for the corner, as signoff writes them in its own decks."""
    folder = OUT / "signoff" / corner
    deck = folder / "spec" / "static" / corner / "run.sp"
    if not deck.is_file():
        done = subprocess.run(["signoff", "sim", CONFIG, "static", "--corner", corner, "--schematic",
                               "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
        if not deck.is_file():
            raise sim.SimError(f"signoff sim static at {corner} wrote no deck:\n{done.stdout}{done.stderr}")
    lines = deck.read_text().splitlines()
    end = next((i for i, line in enumerate(lines) if line.strip() == ".include cells.spice"), None)
    if end is None or not lines[0].startswith("*"):
        raise sim.SimError(f"{deck}: no title line or no '.include cells.spice' after the model lines")
    return "\n".join(lines[1:end]) + "\n"


def check_log(path: Path) -> None:
    """ngspice goes on after an error in the control section, so any error line voids the run."""
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if line.lstrip().lower().startswith("error"):
            raise sim.SimError(f"{path}: line {number}: {line.strip()}")


def run_one(job: tuple[Point, str, Path, str, str]) -> Result:
    point, corner, folder, netlist, model_lines = job
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(model_lines)
    (folder / "cells.spice").write_text(netlist)
    printed = sim.run(folder, DECK.read_text(), ("cell_wl_ff",))
    check_log(folder / "run.log")
    return figures(point, corner, folder, printed)


def batch(jobs: list) -> list[Result]:
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(run_one, jobs))


def variant_design(base_path: Path, point: Point, path: Path) -> Path:
    """A copy of the design file with the point's bit-cell fields."""
    lines = []
    section = ""
    for line in base_path.read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            section = stripped
        elif section == "[bitcell]" and stripped.split("=")[0].strip() in ("pg_w", "pu_l"):
            key = stripped.split("=")[0].strip()
            line = f"{key} = {getattr(point, key)}"
        lines.append(line)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    loaded = tomllib.loads(path.read_text())["bitcell"]
    if (loaded["pg_w"], loaded["pu_l"]) != (point.pg_w, point.pu_l):
        raise sim.SimError(f"{path}: the variant's fields were not written")
    return path


def build(design_path: Path) -> None:
    done = subprocess.run([sys.executable, "-m", "libas", "build", "--design", str(design_path)], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise sim.SimError(f"libas build --design {design_path} failed:\n{done.stdout}{done.stderr}")


def extracted(point: Point) -> str:
    """The variant drawn into build/, extracted by signoff, then build/ put back to the design file."""
    design = variant_design(design_file.DESIGN, point, OUT / "design" / f"{point.label}.toml")
    folder = OUT / "extracted" / point.label
    try:
        build(design)
        paths = sim.extract(["libas_bitcell"], folder, CONFIG)
    finally:
        build(design_file.DESIGN)
    return paths["libas_bitcell"].read_text()


# Report ----------------------------------------------------------------------------------------

def fmt(value: float | None, spec: str = ".1f") -> str:
    return "none" if value is None else format(value, spec)


def table(results: list[Result], areas: dict[Point, tuple[float, float]]) -> list[str]:
    lines = [f"  {'pg_w':>5} {'pu_l':>5} {'w x h um':>11} {'um2':>7} {'corner':8} "
             + " ".join(f"{'flip' + str(level):>8}" for level in WRITE_LEVELS_MV)
             + f" {'read_snm':>8} {'hold_snm':>8} {'unas_snm':>8} {'wl_fF':>6}"]
    for r in results:
        width, height = areas[r.point]
        lines.append(f"  {r.point.pg_w:5.2f} {r.point.pu_l:5.2f} {width:5.2f}x{height:5.2f} {width * height:7.3f} "
                     f"{r.corner:8} " + " ".join(f"{fmt(r.flips_mv[level]):>8}" for level in WRITE_LEVELS_MV)
                     + f" {r.read_snm_mv:8.1f} {r.hold_snm_mv:8.1f} {r.unassisted_snm_mv:8.1f} {r.cell_wl_ff:6.3f}")
    return lines


def summary(by_point: dict[Point, list[Result]], areas: dict[Point, tuple[float, float]],
            levels_mv: dict[Point, float]) -> list[str]:
    lines = [f"  {'pg_w':>5} {'pu_l':>5} {'um2':>7} " + " ".join(f"{'worst' + str(level):>9}" for level in WRITE_LEVELS_MV)
             + f" {'read_min':>8} {'hold_min':>8} {'unas_min':>8} {'wl_fF':>6} {'meets840':>8} {'own_mV':>6} {'worst_own':>9} "
             f"{'meets_own':>9} pitch"]
    for point, results in by_point.items():
        width, height = areas[point]
        own = levels_mv[point]
        lines.append(f"  {point.pg_w:5.2f} {point.pu_l:5.2f} {width * height:7.3f} "
                     + " ".join(f"{fmt(worst_flip(results, level)):>9}" for level in WRITE_LEVELS_MV)
                     + f" {min(r.read_snm_mv for r in results):8.1f} {min(r.hold_snm_mv for r in results):8.1f}"
                     f" {min(r.unassisted_snm_mv for r in results):8.1f} {next(r.cell_wl_ff for r in results if r.corner == 'tt'):6.3f}"
                     f" {'yes' if meets(results) else 'no':>8} {own:6.1f} {fmt(worst_flip(results, own)):>9}"
                     f" {'yes' if meets(results, own) else 'no':>9}"
                     f" {'yes' if abs(width - colgroup.PITCH) < 1e-6 else 'no':>5}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--extracted", nargs="*", default=None,
                        help="labels (pg0.3_pu0.25) to run extracted; default the best two of the sweep")
    args = parser.parse_args(argv)
    started = time.time()
    base = design_file.load(design_file.DESIGN).bitcell
    models = {corner: header(corner) for corner in CORNERS}
    points = [Point(pg_w, pu_l) for pg_w in PG_WIDTHS for pu_l in PU_LENGTHS]
    points += [Point(pg_w, pu_l) for pg_w, pu_l in PITCH_POINTS]

    # Drawn size of every point
    sizes = {}
    for point in points:
        x0, y0, x1, y1 = point.cell(base).drawing().bbox()
        sizes[point] = (x1 - x0, y1 - y0)
    areas = {point: round(width * height, 4) for point, (width, height) in sizes.items()}

    # Schematic sweep
    jobs = [(point, corner, OUT / "schematic" / point.label / corner, point.cell(base).spice(), models[corner])
            for point in points for corner in CORNERS]
    schematic = batch(jobs)
    by_point = {point: [r for r in schematic if r.point == point] for point in points}
    today = Point(base.pg_w, base.pu_l)
    vddp = sim.corner("tt").vdd
    levels = own_levels(by_point, today, vddp)
    order = ranked(by_point, areas)
    order_own = ranked(by_point, areas, levels)

    # Extracted: today's cell, the best two of each ranking and the pitch points
    chosen = [today]
    if args.extracted is None:
        picks = order[:2] + order_own[:2] + [Point(pg_w, pu_l) for pg_w, pu_l in PITCH_POINTS]
    else:
        labels = {point.label: point for point in points}
        picks = [labels[label] for label in args.extracted]
    chosen += [point for i, point in enumerate(picks) if point not in picks[:i] and point != today]
    netlists = {point: extracted(point) for point in chosen}
    jobs = [(point, corner, OUT / "extracted_runs" / point.label / corner, netlists[point], models[corner])
            for point in chosen for corner in CORNERS]
    post_layout = batch(jobs)
    by_point_extracted = {point: [r for r in post_layout if r.point == point] for point in chosen}
    levels_extracted = own_levels(by_point_extracted, today, vddp)
    today_cell = next(r.cell_wl_ff for r in by_point_extracted[today] if r.corner == "tt")

    command = " ".join([".venv/bin/python doc/studies/write_trip/sweep.py", *(sys.argv[1:] if argv is None else argv)])
    report = [
        f"* generated by doc/studies/write_trip/sweep.py ({command})",
        f"Bit cell: pd {base.pd_w}/{base.pd_l}, pg_w x {base.pg_l}, pu {base.pu_w} x pu_l (um); "
        f"corners {', '.join(CORNERS)}",
        "flipNNN: V_flip (mV) with the word line at NNN mV, BLB at VDD, Q = 1 at the start, 'none' if Q holds down "
        "to BL = -600 mV",
        "read_snm at WL 860 mV with BL = BLB = VDD, hold_snm at WL 0, unas_snm at WL = VDD (mV); wl_fF: charge of one cell's word line "
        "ramped 0 to 850 mV, over 850 mV",
        f"meets840: worst V_flip at {CHOICE_LEVEL_MV:g} mV at least {FLIP_FLOOR_MV:g} mV and read SNM at least "
        f"{READ_SNM_FLOOR_MV:g} mV at every corner",
        f"own_mV: {CHOICE_LEVEL_MV:g} mV moved by the change of VDDP C_res / (C_res + C_WL) at tt, C_res {C_RES_FF:g} fF, "
        f"C_WL {C_WL_TODAY_FF:g} fF plus {CELLS_PER_ROW} x the cell's wl_fF change at tt; worst_own and meets_own "
        "judge V_flip there (interpolated); pitch: the cell is as wide as the column periphery's "
        f"{colgroup.PITCH} um column",
        "",
        "Schematic, every point and corner",
        *table(schematic, sizes),
        "",
        "Schematic, worst over the corners",
        *summary(by_point, sizes, levels),
        "",
        "Ranked at 840 mV (meets, smallest area first): " + (", ".join(p.label for p in order) or "none"),
        "Ranked at the own level: " + (", ".join(p.label for p in order_own) or "none"),
        "",
        "Extracted (signoff extract of the variant), every corner",
        *table(post_layout, sizes),
        "",
        "Extracted, worst over the corners",
        *summary(by_point_extracted, sizes, levels_extracted),
        "",
        f"Word line at tt: C_WL today {C_WL_TODAY_FF} fF with C_res {C_RES_FF} fF; the row's change is "
        f"{CELLS_PER_ROW} x the extracted cell's change",
    ]
    for point in chosen:
        cell = next(r.cell_wl_ff for r in by_point_extracted[point] if r.corner == "tt")
        c_wl = C_WL_TODAY_FF + CELLS_PER_ROW * (cell - today_cell)
        level = access_level(vddp, c_wl)
        report.append(f"  {point.label:14} cell {cell:6.3f} fF, C_WL {c_wl:5.1f} fF, level "
                      f"{1000 * level:6.1f} mV (today {1000 * access_level(vddp, C_WL_TODAY_FF):6.1f} mV), "
                      f"C_res for today's level {C_RES_FF * c_wl / C_WL_TODAY_FF:5.1f} fF")
    runs = len(schematic) + len(post_layout)
    report.append("")
    report.append(f"{runs} ngspice runs, {WORKERS} at once, one thread each, {len(chosen)} extractions: "
                  f"{(time.time() - started) / 60:.1f} min")
    REPORT.write_text("\n".join(report) + "\n")
    print("\n".join(report))
    return 0


if __name__ == "__main__":
    sys.exit(main())
