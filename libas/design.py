"""The design file: the sizes in use, read into the cells' dataclasses.

Every field is checked before anything is written: an unknown section or field, a width under the
kit's minimum, a non-positive count, or a kit other than the one Libas draws for is an error that
names the field.
"""

from __future__ import annotations

import dataclasses
import tomllib
from pathlib import Path

from .cells.bitcell import Bitcell
from .cells.colmux4 import Colmux4
from .cells.header import Header
from .cells.lwl_gen import LwlGen
from .cells.nbl_drv import NblDrv
from .cells.precharge import Precharge
from .cells.sense_amp import SenseAmp
from .cells.wl_drv import WlDrv
from .cells.write_drv import WriteDrv
from .devices import FieldError, check_count

KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "sram16x16.toml"
LIMITS = ROOT / "signoff" / "sram16x16.limits.toml"


@dataclasses.dataclass(frozen=True)
class Design:
    rows: int
    cols: int
    mux: int
    bitcell: Bitcell
    lwl_gen: LwlGen
    precharge: Precharge
    colmux4: Colmux4
    write_drv: WriteDrv
    sense_amp: SenseAmp
    nbl_drv: NblDrv
    wl_drv: WlDrv
    header: Header

    def cells(self) -> list:
        return [getattr(self, name) for name in SECTIONS]


# The design file's cell sections, in the order of the build and of the size table.
SECTIONS = {
    "bitcell": Bitcell,
    "lwl_gen": LwlGen,
    "precharge": Precharge,
    "colmux4": Colmux4,
    "write_drv": WriteDrv,
    "sense_amp": SenseAmp,
    "nbl_drv": NblDrv,
    "wl_drv": WlDrv,
    "header": Header,
}


def _section(data: dict, name: str, kind: type) -> object:
    if name not in data:
        raise FieldError(f"the design file has no [{name}] section")
    given = data[name]
    known = {field.name for field in dataclasses.fields(kind)} - {"name"}
    if unknown := sorted(set(given) - known):
        raise FieldError(f"[{name}] has unknown fields: {', '.join(unknown)} (known: {', '.join(sorted(known))})")
    if missing := sorted(known - set(given) - {f.name for f in dataclasses.fields(kind) if f.default is not dataclasses.MISSING}):
        raise FieldError(f"[{name}] lacks the fields: {', '.join(missing)}")
    return kind(**given)


def load(path: Path) -> Design:
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FieldError(f"no design file at {path}: give an existing file with --design "
                         f"(the project's own is {DESIGN})") from None
    except tomllib.TOMLDecodeError as error:
        raise FieldError(f"{path} is not TOML: {error}") from None
    if unknown := sorted(set(data) - {"design", *SECTIONS}):
        raise FieldError(f"{path} has unknown sections: {', '.join(unknown)}")
    head = data.get("design", {})
    if unknown := sorted(set(head) - {"kit", "rows", "cols", "mux"}):
        raise FieldError(f"[design] has unknown fields: {', '.join(unknown)}")
    if head.get("kit") != KIT:
        raise FieldError(f"design.kit = {head.get('kit')!r}: Libas draws for {KIT} only")
    for field in ("rows", "cols", "mux"):
        check_count("design", field, head.get(field))
    if head["cols"] % head["mux"]:
        raise FieldError(f"design.cols = {head['cols']} is not a multiple of design.mux = {head['mux']}")
    return Design(head["rows"], head["cols"], head["mux"], **{name: _section(data, name, kind) for name, kind in SECTIONS.items()})


def corners(limits: Path = LIMITS) -> list[str]:
    """The corners of the locked specification, by name."""
    return [corner["name"] for corner in tomllib.loads(Path(limits).read_text()).get("corner", [])]


def check_corner(name: str, limits: Path = LIMITS) -> str:
    known = corners(limits)
    if name not in known:
        raise FieldError(f"corner {name!r} is not a corner of the specification: {', '.join(known)}")
    return name
