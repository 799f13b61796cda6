"""libas command line: build, size and vwl."""

from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from . import design as design_file
from . import reduce as reduction
from .block import Block
from .devices import FieldError

CONFIG = "signoff/sram16x16.toml"


def views(design: design_file.Design) -> dict[Path, bytes]:
    """Every file that a build writes, made in memory first so that a bad field writes nothing."""
    out: dict[Path, bytes] = {}
    for cell in design.cells():
        drawing = cell.drawing()
        out[Path("spice") / f"{cell.name}.spice"] = cell.spice().encode()
        out[Path("lef") / f"{cell.name}.lef"] = drawing.lef().encode()
        out[Path("gds") / f"{cell.name}.gds"] = _gds_bytes(drawing)
    for block in blocks(design):
        out.update(block.views(design))
    return out


def blocks(design: design_file.Design) -> list[Block]:
    """The block and its trim of one data bit, from the same generator."""
    return [Block(design.rows, design.cols, design.mux),
            Block(design.rows, design.mux, design.mux, f"libas_sram{design.rows}x{design.mux}")]


def _gds_bytes(drawing) -> bytes:
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.gds"
        drawing.write_gds(path)
        return path.read_bytes()


def build(design_path: Path, out: Path) -> design_file.Design:
    design = design_file.load(design_path)
    files = views(design)
    # The reduced netlists belong to the views that are replaced here
    for stale in (out / "reduced").glob("*.spice"):
        stale.unlink()
    for relative, data in files.items():
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
    return design


def stretch_area(area: float, limits: Path = design_file.LIMITS) -> str:
    """The bit cell's area against the specification's stretch row, with its state."""
    rows = [row for row in tomllib.loads(Path(limits).read_text()).get("spec", []) if row.get("name") == "bitcell_area"]
    if len(rows) != 1 or "max" not in rows[0]:
        raise FieldError(f"{limits}: no single bitcell_area row with a max")
    bound = float(rows[0]["max"])
    state = "met" if area <= bound else "missed"
    return f"libas_bitcell area {area:.3f} um2 against the stretch row bitcell_area (at most {bound:g} um2): {state}"


def table(design: design_file.Design) -> str:
    lines = [f"design: {design.rows} x {design.cols}, {design.mux}:1 column mux", "",
             "| cell | field | value |", "|---|---|---|"]
    for cell in design.cells():
        for name, value in vars(cell).items():
            if name != "name":
                lines.append(f"| {cell.name} | {name} | {value:g}{' um' if isinstance(value, float) else ''} |")
    lines += ["", "| cell | width um | height um | area um2 (bounding box of all layers) |", "|---|---|---|---|"]
    bitcell_area = None
    for cell in design.cells():
        x0, y0, x1, y1 = cell.drawing().bbox()
        area = (x1 - x0) * (y1 - y0)
        if cell.name == "libas_bitcell":
            bitcell_area = area
        lines.append(f"| {cell.name} | {x1 - x0:.3f} | {y1 - y0:.3f} | {area:.3f} |")
    for block in blocks(design):
        x0, y0, x1, y1 = block.assembly(design).flat().bbox()
        lines.append(f"| {block.name} | {x1 - x0:.3f} | {y1 - y0:.3f} | {(x1 - x0) * (y1 - y0):.3f} |")
    if bitcell_area is None:
        raise FieldError("the design has no libas_bitcell")
    lines += ["", stretch_area(bitcell_area)]
    return "\n".join(lines)


LWL_FIGURES = ("wl_first_mv", "wl_steady_mv", "accesses_to_steady", "vwl_dc_mv", "vwl_wake_ns")


def vwl_line(name: str, printed: str) -> str:
    """One corner's lwl figures, each once and in one unit: levels in mV, times in ns."""
    found = dict(re.findall(r"(\w+)=([-+0-9.eE]+)(?=,|$)", printed))
    figures = {}
    for needed in LWL_FIGURES:
        if needed not in found:
            raise RuntimeError(f"lwl at {name}: no {needed} in {printed!r}")
        try:
            figures[needed] = float(found[needed])
        except ValueError:
            raise RuntimeError(f"lwl at {name}: {needed} = {found[needed]!r} is not a number") from None
    steady_from = figures["accesses_to_steady"]
    if steady_from != int(steady_from) or steady_from < 1:
        raise RuntimeError(f"lwl at {name}: accesses_to_steady = {found['accesses_to_steady']} is not an access number")
    return (f"{name}: word line {figures['wl_first_mv']:.1f} mV at the first access, "
            f"{figures['wl_steady_mv']:.1f} mV steady from access {int(steady_from)}; "
            f"VWL {figures['vwl_dc_mv']:.1f} mV with REN held at 1; wake {figures['vwl_wake_ns']:.2f} ns")


def _lwl(name: str) -> str:
    done = subprocess.run(["signoff", "sim", CONFIG, "lwl", "--corner", name, "--out", f"build/vwl/{name}"],
                          capture_output=True, text=True, cwd=design_file.ROOT)
    found = re.search(rf"^lwl {re.escape(name)}: (.*)$", done.stdout, re.M)
    if done.returncode != 0 or not found:
        raise RuntimeError(f"signoff sim lwl at {name} gave no figures:\n{done.stdout}{done.stderr}")
    return vwl_line(name, found[1])


def vwl(corner_names: list[str], workers: int) -> int:
    """The lwl bench at each corner, as many at once as workers (one ngspice thread each); a line
    per corner as it finishes."""
    for name in corner_names:
        design_file.check_corner(name)
    failed = []
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        runs = {pool.submit(_lwl, name): name for name in corner_names}
        for run in as_completed(runs):
            try:
                print(run.result(), flush=True)
            except RuntimeError as error:
                failed.append(runs[run])
                print(f"libas: {error}", file=sys.stderr, flush=True)
    if failed:
        raise RuntimeError(f"lwl failed at {', '.join(sorted(failed))}")
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="libas", description="Build and size the Libas views, and print VWL.")
    parser.add_argument("command", choices=["build", "reduce", "size", "vwl"],
                        help="build: SPICE, GDS and LEF of every cell; reduce: signoff extract of the blocks and "
                             "their reduced netlists under build/reduced; size: build and the table of sizes; "
                             "vwl: the lwl bench at corners of the specification")
    parser.add_argument("--design", type=Path, default=design_file.DESIGN)
    parser.add_argument("--out", type=Path, default=design_file.ROOT / "build")
    parser.add_argument("--corner", default="", help="corners of the specification, with commas; default all")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="vwl: corners run at once (default: the cores this process may use)")
    args = parser.parse_args(argv)
    try:
        if args.command in ("build", "size"):
            design = build(args.design, args.out)
            names = [cell.name for cell in design.cells()] + [block.name for block in blocks(design)]
            print(f"built SPICE, GDS and LEF of {', '.join(names)} under {args.out}")
            if args.command == "size":
                print("The optuna sizer is not built yet: these are the committed hand first-cut sizes of "
                      f"{args.design}, built into every view.\n")
                print(table(design))
        elif args.command == "reduce":
            for reduced in reduction.extract_and_reduce(design_file.ROOT, CONFIG, args.out / "reduced"):
                print(f"reduced {reduced.summary()}")
        else:
            names = [name for name in args.corner.split(",") if name] or design_file.corners()
            vwl(names, args.jobs)
    except (FieldError, RuntimeError, reduction.ReduceError) as error:
        print(f"libas: {error}", file=sys.stderr)
        return 2
    return 0
