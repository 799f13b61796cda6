"""CBL of bit 3's written path (a write of 0 into column 15) from the extracted block, per corner,
and the effective CBL of boosts run without a word line.

    .venv/bin/python doc/studies/write_path/cbl_path.py tt fs_hot sf_cold fs_cold_cw sf_hot_cw
    .venv/bin/python doc/studies/write_path/cbl_path.py --netlist build/extracted_cb4/libas_sram16x16.spice tt
    .venv/bin/python doc/studies/write_path/cbl_path.py --boost build/write_path/cboost_4fF_tt/tt_no_wl
"""

from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from libas import sim  # noqa: E402
from libas.measure import cbl  # noqa: E402
from libas.sizing import extracted  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "libas_sram16x16.spice"

# The nets that move together in the boost: the bitline (BLMON is column 15's BL), the data line,
# NBL and the idle pull-down's gate, which its pull inverter holds at NBL.
PATH = ("BLMON", "dl_3", "NBL[3]", "xwrite_drv_3_dlb_pull")

# K falls with Cboost, so what couples NBL to K adds to the boost and is no load.
K = "k_3"


def parts(netlist: cbl.Netlist, corner: sim.Corner) -> dict[str, float]:
    # Junctions at zero bias, because the path swings only a few hundred mV about VSS.
    bodies = {"vddp": corner.vdd, "VSS": 0.0}
    found = {"wiring": 0.0, "junctions": 0.0, "overlap": 0.0, "channel": 0.0, "K coupling": 0.0}
    for net in PATH:
        others = tuple(n for n in PATH if n != net)
        found["wiring"] += extracted.wiring(netlist, net, besides=(*others, K))
        found["K coupling"] += extracted.wiring(netlist, net, besides=others) - extracted.wiring(
            netlist, net, besides=(*others, K))
        found["junctions"] += extracted.junctions(netlist, net, corner, (0.0, 0.0), bodies)
    for device in netlist.devices:
        if device.model == "cap_cmim":
            continue
        drain, gate, source, _ = (cbl.net_of(n) for n in device.nets)
        sides = (drain, source)
        if gate in PATH:
            found["overlap"] += sum(extracted.overlap_cap(device, corner) for side in sides if side not in PATH)
        else:
            on_path = sum(extracted.overlap_cap(device, corner) for side in sides if side in PATH)
            found["K coupling" if gate == K else "overlap"] += on_path
        # The selected mux NMOS and the active pull-down conduct, so their channels ride on the path.
        if drain in PATH and source in PATH and gate in ("CSEL[3]", "xwrite_drv_3_dl_pull"):
            found["channel"] += extracted.channel_cap(device, corner)
    return found


# Probes of run.py's deck, in the order of waves.txt
PROBES = ("din", "we", "blmon", "blbmon", "nbl", "wlmon", "vwl", "boost_en", "dl_pull", "dl_drv", "dlb_drv",
          "dl_mux", "dlb_mux", "bl_mux", "blb_mux", "k", "k_cap", "q", "qb")
BEFORE_NS = 3.4
SETTLED_NS = 3.75


def boost(folder: Path) -> None:
    """Cboost (VDD / |dV| - 1) from NBL 0.1 ns before BOOST_EN rises and 0.25 ns after, once the charge
    has spread from NBL to the bitline. Cboost is the run's own cap_cmim card at its MIM corner."""
    run = (folder / "run.sp").read_text()
    corner = sim.corner(folder.name.removesuffix("_no_wl"))
    netlist = Path(next(line.split()[1] for line in run.splitlines() if line.startswith(".include") and "extracted" in line))
    card = next(d for d in cbl.read(netlist).devices if d.model == "cap_cmim" and "NBL[3]" in map(cbl.net_of, d.nets))
    c_boost = cbl.cmim(card.params["w"] * 1e6, card.params["l"] * 1e6, corner.cap)
    waves = np.loadtxt(folder / "waves.txt")
    time_ns = waves[:, 0] * 1e9

    def level(name: str, at: float) -> float:
        return waves[np.argmin(abs(time_ns - at)), 2 * PROBES.index(name) + 1]

    step = level("nbl", SETTLED_NS) - level("nbl", BEFORE_NS)
    bitline = level("blmon", SETTLED_NS) - level("blmon", BEFORE_NS)
    effective = c_boost * (corner.vdd / abs(step) - 1)
    print(f"{folder}: Cboost {c_boost * 1e15:.2f} fF, NBL step {step * 1e3:.1f} mV, BLMON step {bitline * 1e3:.1f} mV, "
          f"effective CBL {effective * 1e15:.2f} fF")


def main() -> None:
    if sys.argv[1:2] == ["--boost"]:
        for folder in sys.argv[2:]:
            boost(Path(folder))
        return
    path, names = NETLIST, sys.argv[1:]
    if names[:1] == ["--netlist"]:
        path, names = Path(names[1]), names[2:]
    netlist = cbl.read(path)
    print(f"{path}")
    print("corner      wiring  junctions  overlap  channel   CBL fF  K coupling fF")
    for name in names or ["tt"]:
        corner = sim.corner(name)
        found = parts(netlist, corner)
        total = sum(value for key, value in found.items() if key != "K coupling")
        print(f"{name:10} {found['wiring'] * 1e15:7.2f} {found['junctions'] * 1e15:10.2f} "
              f"{found['overlap'] * 1e15:8.2f} {found['channel'] * 1e15:8.2f} {total * 1e15:8.2f} "
              f"{found['K coupling'] * 1e15:14.2f}")


if __name__ == "__main__":
    main()
