"""ngspice runs of the project's own characterisation benches (the pytest cases of the periphery
cells), at a corner of the locked specification, on netlists extracted by `signoff extract`.

A run is one folder: the deck, a .spiceinit that loads the kit's PSP model and holds ngspice to one
thread (DR-9: this ngspice ignores OMP_NUM_THREADS) with a fixed seed, and run.log. The deck prints `name = value`
lines; `run` returns them. A run that fails, prints nothing asked for, or prints a value twice,
raises SimError; so does an operating point found only by ngspice's pseudo-transient fallback.
"""

from __future__ import annotations

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .design import LIMITS, ROOT
from .measure import oplog
from .measure.snm import MeasureError


class SimError(RuntimeError):
    """A run that gave no trustworthy figure."""


def pdk_models() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise SimError("PDK_ROOT is not set: export PDK_ROOT as the folder that holds the ihp-sg13g2 kit")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimError(f"{path}: the kit's ngspice set-up is not there; PDK_ROOT must be the folder that "
                       "holds the ihp-sg13g2 kit")
    return path


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str

    def header(self) -> str:
        models = pdk_models() / "models"
        return "\n".join([
            f"* corner {self.name}: mos_{self.process}, cap_{self.cap}, {self.vdd} V, {self.temp} C",
            f".lib {models}/cornerMOSlv.lib mos_{self.process}",
            f".lib {models}/cornerCAP.lib cap_{self.cap}",
            f".temp {self.temp}",
            f".param vdd={self.vdd}",
        ])


def corner(name: str, limits: Path = LIMITS) -> Corner:
    for entry in tomllib.loads(Path(limits).read_text()).get("corner", []):
        if entry["name"] == name:
            return Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("cap", "typ"))
    raise SimError(f"corner {name!r} is not a corner of the specification")


def extract(cells: list[str], out: Path, config: str = "signoff/sram16x16.toml") -> dict[str, Path]:
    """Extracted netlists (rc) of the cells, by `signoff extract`; {cell: path}."""
    done = subprocess.run(["signoff", "extract", config, *cells, "--to", str(Path(out).resolve()),
                           "--out", str(Path(out).resolve() / "log"), "-j", "1"], capture_output=True, text=True, cwd=ROOT)
    paths = {cell: out / f"{cell}.spice" for cell in cells}
    missing = [cell for cell, path in paths.items() if not path.is_file()]
    if done.returncode != 0 or missing:
        raise SimError(f"signoff extract failed for {missing or cells}:\n{done.stdout}{done.stderr}")
    return paths


def run(folder: Path, deck: str, names: tuple[str, ...]) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_models() / "osdi" / "psp103.osdi"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset rndseed=1\nosdi {osdi}\n")
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimError(f"{folder}: ngspice exited {done.returncode}; see run.log")
    try:
        oplog.check(folder)
    except MeasureError as error:
        raise SimError(str(error)) from None
    return printed(done.stdout, names, str(folder))


def printed(text: str, names: tuple[str, ...], source: str = "ngspice output") -> dict[str, float]:
    """Each name's value from its one `name = value` line; a name printed twice or not at all fails."""
    values: dict[str, float] = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SimError(f"{source}: {name} printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimError(f"{source}: {name} = {found[0]!r} is not a number") from None
    return values
