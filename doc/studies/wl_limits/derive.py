"""Lower bound of the word line's access level, from the bl_diff row, on extracted netlists.

    .venv/bin/python doc/studies/wl_limits/derive.py > doc/studies/wl_limits/derive.txt
"""

from __future__ import annotations

import math
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import sim  # noqa: E402
from libas.measure import cbl  # noqa: E402

CORNERS = ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot")
DIFFERENTIAL = 0.100    # bl_diff row, V
WINDOW = 3e-9           # bl_diff row, s after the word line's half point
STEP = 0.005            # word-line sweep, V

# Read path of one column in the block: 16 cells, the column's precharge and its side of the mux,
# and the data line (the mux's DL side, the sense amplifier and the write driver).
PATH = (("libas_bitcell", "BL", 16), ("libas_precharge", "BL", 1), ("libas_colmux4", "BL0", 1),
        ("libas_colmux4", "DL", 1), ("libas_sense_amp", "DL", 1), ("libas_write_drv", "DL", 1))

DECK = """* read current of the extracted bit cell against its word line, corner {name}
{header}
.include {cell}
.options itl1=500
vdd vdd 0 {{vdd}}
vbl bl 0 {{vdd - {differential}}}
vwl wl 0 0
xcell bl vdd wl vdd 0 q qb libas_bitcell
.nodeset v(q)=0 v(qb)={{vdd}}
.control
dc vwl 0 {top} {step}
wrdata read_current.txt -i(vbl)
.endc
.end
"""


def read_path_cap(netlists: dict[str, Path]) -> float:
    total = 0.0
    for cell, net, count in PATH:
        netlist = cbl.read(netlists[cell])
        total += count * (cbl.wiring_cap(netlist, net) + cbl.junction_cap(netlist, net))
    return total


def level_for(folder: Path, current: float) -> float:
    rows = []
    for line in (folder / "read_current.txt").read_text().splitlines():
        if line.strip():
            fields = line.split()
            if len(fields) != 2:
                raise SystemExit(f"{folder}: a sweep line that is not two numbers: {line!r}")
            rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise SystemExit(f"{folder}: no sweep")
    for (v0, i0), (v1, i1) in zip(rows, rows[1:]):
        if i0 < current <= i1:
            return v0 + (current - i0) * (v1 - v0) / (i1 - i0)
    raise SystemExit(f"{folder}: the read current never reaches {current:.3e} A")


def lower_bound(levels: list[float]) -> float:
    """The highest level, rounded up to 10 mV."""
    if not levels or not all(math.isfinite(level) for level in levels):
        raise SystemExit(f"no usable levels: {levels}")
    return math.ceil(round(max(levels) * 100, 9)) / 100


def main() -> None:
    work = Path(tempfile.mkdtemp(prefix="wl_limits_"))
    netlists = sim.extract(sorted({cell for cell, _, _ in PATH}), work / "extracted")
    c_read = read_path_cap(netlists)
    current = c_read * DIFFERENTIAL / WINDOW
    print(f"read path capacitance (wiring and junctions at 0 V, extracted): {c_read * 1e15:.2f} fF")
    print(f"read current that gives {DIFFERENTIAL * 1e3:.0f} mV in {WINDOW * 1e9:.0f} ns: {current * 1e6:.3f} uA")
    print(f"{'corner':<9} {'word-line level (mV)':>22}")
    levels = []
    for name in CORNERS:
        corner = sim.corner(name)
        folder = work / name
        deck = DECK.format(name=name, header=corner.header(), cell=netlists["libas_bitcell"],
                           differential=DIFFERENTIAL, top=corner.vdd, step=STEP)
        sim.run(folder, deck, ())
        level = level_for(folder, current)
        levels.append(level)
        print(f"{name:<9} {level * 1e3:>22.1f}")
    bound = lower_bound(levels)
    print(f"lower bound (highest level, rounded up to 10 mV): {bound * 1e3:.0f} mV")


if __name__ == "__main__":
    main()
