"""The static bench's DC analyses on libas_bitcell alone, run by its post script in the run's folder.

The static bench's transient runs on the whole block; its butterflies and bitline sweep need only
the bit cell and the levels that the transient prints. Solved in the block's deck, every DC point
factored the block's 11,000 equations. Here they run in a deck of their own, cell_dc.sp, composed
from the run's own files so that it has the run's corner, seed, temperature and extracted cell:

    the lines of run.sp between its title and `.include cells.spice`   (models, seed, .temp, vdd)
    the `.subckt libas_bitcell` ... `.ends` of the run's cells.spice    ($SIGNOFF_NETLIST)
    .param wl_read=V wl_write=V                                         (from the transient)
    benches/static_cell.sp                                              (the circuit and sweeps)

ngspice writes the four wrdata files of static_post.CONDITIONS and BITLINE_SWEEP into the folder.
Anything short of a clean run (a missing file, no include line, no cell, an ngspice error, a
fallback operating point, a missing output) raises MeasureError.
"""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from libas.measure import oplog
from libas.measure.snm import MeasureError

ROOT = Path(__file__).resolve().parents[2]
BODY = ROOT / "benches" / "static_cell.sp"
CELL = "libas_bitcell"
DECK = "cell_dc.sp"
LOG = "cell_dc.log"
DONE = "static_cell: done"
OUTPUTS = ("butterfly_read.txt", "butterfly_hold.txt", "butterfly_unassisted.txt", "bitline_sweep.txt")
INCLUDE = ".include cells.spice"
# Lines by which ngspice 45 reports an error in batch mode
ERROR = re.compile(r"^\s*(error\b|.*\berror:)", re.I)


def _read(path: Path, what: str) -> str:
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file ({what})") from None
    except OSError as error:
        raise MeasureError(f"{path}: cannot be read ({what}): {error.strerror or error}") from None
    if not text.strip():
        raise MeasureError(f"{path}: empty file ({what})")
    return text


def header(run_sp: str, source: str = "run.sp") -> list[str]:
    """The lines of the run's deck after its title and before `.include cells.spice`."""
    lines = run_sp.splitlines()
    found = [k for k, line in enumerate(lines) if line.strip().lower() == INCLUDE]
    if len(found) != 1:
        raise MeasureError(f"{source}: `{INCLUDE}` found {len(found)} times, expected once")
    kept = lines[1:found[0]]
    if not any(line.lower().startswith(".lib") for line in kept):
        raise MeasureError(f"{source}: no .lib line before `{INCLUDE}`: not the header of a signoff run")
    return kept


def subcircuit(netlist: str, name: str = CELL, source: str = "cells.spice") -> list[str]:
    """The first `.subckt NAME` ... `.ends` of a netlist, as ngspice keeps the first definition."""
    lines = netlist.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:2] and
              [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if not starts:
        raise MeasureError(f"{source}: no .subckt {name}")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".subckt":
            break
        if words and words[0].lower() == ".ends":
            return lines[starts[0]:end + 1]
    raise MeasureError(f"{source}: .subckt {name} has no .ends before the next .subckt or the end")


def compose(run_sp: str, netlist: str, body: str, wl_read: float, wl_write: float) -> str:
    for name, level in (("wl_read", wl_read), ("wl_write", wl_write)):
        if not -0.5 < level < 2.0:
            raise MeasureError(f"{name} = {level} V: not a word-line level")
    return "\n".join([
        "* cell_dc: the static bench's DC analyses on libas_bitcell alone, composed by "
        "libas.measure.cell_dc from this run's run.sp, cells.spice and run.log and benches/static_cell.sp",
        *header(run_sp),
        *subcircuit(netlist),
        *[line for line in body.splitlines()[1:] if line.strip().lower() != ".end"],
        f".param wl_read={wl_read:.9g} wl_write={wl_write:.9g}",
        ".end",
        "",
    ])


def run(folder: Path, wl_read: float, wl_write: float) -> None:
    """Compose and run cell_dc.sp in folder; on return the four outputs are there and fresh."""
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or folder / "cells.spice")
    text = compose(_read(folder / "run.sp", "the static bench's deck"), _read(netlist, "the run's cells"),
                   _read(BODY, "the DC circuit"), wl_read, wl_write)
    for name in (*OUTPUTS, DECK, LOG):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(text)
    with open(folder / LOG, "w") as log:
        done = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = _read(folder / LOG, "ngspice's log of cell_dc.sp")
    errors = [line.strip() for line in log_text.splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise MeasureError(f"{folder / LOG}: ngspice exit {done.returncode}"
                           + (f", {errors[0]!r}" if errors else ""))
    if not any(line.strip() == DONE for line in log_text.splitlines()):
        raise MeasureError(f"{folder / LOG}: the control script did not reach its end ({DONE!r} not printed)")
    oplog.check(folder, LOG)
    missing = [name for name in OUTPUTS if not (folder / name).is_file()]
    if missing:
        raise MeasureError(f"{folder}: ngspice wrote no {', '.join(missing)}")
