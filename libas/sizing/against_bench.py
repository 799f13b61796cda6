"""The word-line hand equations against the lwl bench of a signoff run, at each of its six corners.

    python -m libas.sizing.against_bench [LWL_DIR]

LWL_DIR is signoff's folder of the lwl bench (default build/signoff/sram16x16/spec/lwl), one folder
a corner. The capacitances come from the cells.spice that the bench itself simulated.
"""

from __future__ import annotations

import re
import sys
from pathlib import Path

from .. import sim
from ..design import DESIGN, ROOT, load
from ..measure import cbl
from ..measure.snm import MeasureError
from . import extracted
from .chain_fit import FIT
from .hand import HandError, chain_dc_level, compare, load_chain_fit

CORNERS = ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold")
CELLS = ("libas_lwl_gen", "libas_wl_drv", "libas_bitcell")
DEFAULT = ROOT / "build" / "signoff" / "sram16x16" / "spec" / "lwl"


def split_cells(path: Path, out: Path) -> dict[str, Path]:
    """One file a subcircuit of a cells.spice; every cell of CELLS must be there exactly once."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    found = re.findall(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", text, re.M | re.S)
    bodies = re.findall(r"^(\.subckt\s+\S+.*?^\.ends\b[^\n]*)", text, re.M | re.S)
    paths = {}
    for cell in CELLS:
        if found.count(cell) != 1:
            raise MeasureError(f"{path}: subcircuit {cell} found {found.count(cell)} times, expected once")
        out.mkdir(parents=True, exist_ok=True)
        paths[cell] = out / f"{cell}.spice"
        paths[cell].write_text(bodies[found.index(cell)] + "\n")
    return paths


def figure(path: Path, name: str) -> float:
    """The one `name = number` line of a log."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    try:
        return sim.printed(text, (name,), str(path))[name]
    except sim.SimError as error:
        raise MeasureError(str(error)) from None


def check_corner(folder: Path, name: str, diodes: int) -> list[str]:
    """Lines for the corner; raises HandError on a miss and MeasureError on a missing input."""
    corner = sim.corner(name)
    netlists = {cell: cbl.read(path) for cell, path in split_cells(folder / "cells.spice", folder / "hand").items()}
    first = figure(folder / "post.log", "wl_first_mv")
    dc = figure(folder / "run.log", "vwl_dc_mv")
    level, c_res, c_wl = extracted.hand_access_level(netlists["libas_lwl_gen"], netlists["libas_wl_drv"],
                                                     netlists["libas_bitcell"], corner)
    chain = chain_dc_level(corner.vdd, diodes, load_chain_fit(FIT, name)) * 1e3
    access_ratio = compare("wl_first_mv", level * 1e3, first)
    chain_ratio = compare("vwl_dc_mv", chain, dc)
    return [f"{name}: access {level * 1e3:.1f} mV by hand (C_res {c_res.total * 1e15:.2f} fF, C_WL "
            f"{c_wl.total * 1e15:.2f} fF) against {first:.1f} mV, ratio {access_ratio:.3f}; chain {chain:.1f} mV "
            f"against {dc:.1f} mV, ratio {chain_ratio:.3f}"]


def check(lwl: Path, diodes: int) -> tuple[list[str], list[str]]:
    """(lines, misses) over the six corners; a corner folder missing is a miss."""
    lines, misses = [], []
    for name in CORNERS:
        try:
            lines += check_corner(lwl / name, name, diodes)
        except (HandError, MeasureError) as error:
            misses.append(f"{name}: {error}")
    return lines, misses


def main(argv: list[str] | None = None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) > 1:
        print("usage: python -m libas.sizing.against_bench [LWL_DIR]", file=sys.stderr)
        return 2
    lines, misses = check(Path(args[0]) if args else DEFAULT, load(DESIGN).lwl_gen.n_diodes)
    for line in lines:
        print(line)
    for miss in misses:
        print(f"against_bench: {miss}", file=sys.stderr)
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
