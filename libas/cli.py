"""libas: build every view of the design in use, print its sizes, and print VWL at the corners.

    python -m libas build [--design FILE] [--out DIR]    SPICE, GDS and LEF of every cell under DIR
    python -m libas size  [--design FILE] [--out DIR]    the same, with the table of sizes and areas
    python -m libas vwl   [--corner NAME,...]            VWL of the extracted generator at corners of the lock
"""

from __future__ import annotations

import argparse
import re
import subprocess
import sys
from pathlib import Path

from . import design as design_file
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
    return out


def _gds_bytes(drawing) -> bytes:
    import tempfile
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "cell.gds"
        drawing.write_gds(path)
        return path.read_bytes()


def build(design_path: Path, out: Path) -> design_file.Design:
    design = design_file.load(design_path)
    files = views(design)
    for relative, data in files.items():
        path = out / relative
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
    return design


def table(design: design_file.Design) -> str:
    lines = [f"design: {design.rows} x {design.cols}, {design.mux}:1 column mux", "",
             "| cell | field | value |", "|---|---|---|"]
    for cell in design.cells():
        for name, value in vars(cell).items():
            if name != "name":
                lines.append(f"| {cell.name} | {name} | {value:g}{' um' if isinstance(value, float) else ''} |")
    lines += ["", "| cell | width um | height um | area um2 (bounding box of all layers) |", "|---|---|---|---|"]
    for cell in design.cells():
        x0, y0, x1, y1 = cell.drawing().bbox()
        lines.append(f"| {cell.name} | {x1 - x0:.3f} | {y1 - y0:.3f} | {(x1 - x0) * (y1 - y0):.3f} |")
    return "\n".join(lines)


def vwl(corner_names: list[str]) -> list[tuple[str, str]]:
    """Run the lwl bench through signoff sim at each corner; (corner, printed line) pairs."""
    rows = []
    for name in corner_names:
        design_file.check_corner(name)
    for name in corner_names:
        done = subprocess.run(["signoff", "sim", CONFIG, "lwl", "--corner", name, "--out", f"build/vwl/{name}"],
                              capture_output=True, text=True)
        found = re.search(rf"^lwl {re.escape(name)}: (.*)$", done.stdout, re.M)
        if done.returncode != 0 or not found:
            raise RuntimeError(f"signoff sim lwl at {name} gave no figures:\n{done.stdout}{done.stderr}")
        rows.append((name, found[1]))
    return rows


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="libas", description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("command", choices=["build", "size", "vwl"])
    parser.add_argument("--design", type=Path, default=Path("design/sram16x16.toml"))
    parser.add_argument("--out", type=Path, default=Path("build"))
    parser.add_argument("--corner", default="", help="corners of the lock, with commas; default all")
    args = parser.parse_args(argv)
    try:
        if args.command in ("build", "size"):
            design = build(args.design, args.out)
            print(f"built SPICE, GDS and LEF of {', '.join(cell.name for cell in design.cells())} under {args.out}")
            if args.command == "size":
                print("The optuna sizer is not built yet: these are the committed hand first-cut sizes of "
                      f"{args.design}, built into every view.\n")
                print(table(design))
        else:
            names = [name for name in args.corner.split(",") if name] or design_file.corners()
            for name, line in vwl(names):
                print(f"{name}: {line}")
    except (FieldError, RuntimeError) as error:
        print(f"libas: {error}", file=sys.stderr)
        return 2
    return 0
