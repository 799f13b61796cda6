"""CI budget: step control against a forced 10 ps step, and the reduced block against Magic's full netlist.

    make build                                  (writes build/reduced, the reduced netlists)
    .venv/bin/python doc/studies/ci_budget/run.py [-j 7] [RUN ...]
    .venv/bin/python doc/studies/ci_budget/run.py --table

Each run is one `signoff sim` of a bench at one corner, in its own folder under build/ci_budget/.
The "forced" runs use copies of the benches (written to build/ci_budget/decks/) whose transients take
a forced 10 ps step (`tran 10p T 0 10p`) and ngspice's default trtol, and a copy of the configuration
that points at them. The "full" runs give signoff the block's own Magic netlist (`-D block_netlist=
-D trim_netlist=`). The CPU time of each run is that of the signoff sim process and all it waited for
(os.wait4), so it holds the extraction, ngspice and the post script.

--table compares the pairs and writes results.txt (its first line names this script). A pair holds
if no figure moves by more than 2 mV (figures in mV) or 10 ps (figures in ns) or, for the SNM, 2 mV.
"""

from __future__ import annotations

import argparse
import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
OUT = ROOT / "build" / "ci_budget"
CONFIG = "signoff/sram16x16.toml"
FULL = ("-D", "block_netlist=", "-D", "trim_netlist=")
LEVEL_MV = 2.0
TIME_NS = 0.010


@dataclasses.dataclass(frozen=True)
class Run:
    name: str
    bench: str
    corner: str
    forced: bool = False
    full: bool = False


RUNS = {run.name: run for run in [
    Run("static_tt", "static", "tt"),
    Run("static_tt_forced", "static", "tt", forced=True),
    Run("static_tt_full", "static", "tt", full=True),
    Run("static_sf_cold", "static", "sf_cold"),
    Run("static_sf_cold_full", "static", "sf_cold", full=True),
    Run("static_fs_cold", "static", "fs_cold"),
    Run("static_fs_hot", "static", "fs_hot"),
    Run("static_fs_hot_full", "static", "fs_hot", full=True),
    Run("static_fs_hot_forced", "static", "fs_hot", forced=True),
    Run("static_fs_hot_full_forced", "static", "fs_hot", forced=True, full=True),
    Run("static_sf_hot", "static", "sf_hot"),
    Run("lwl_tt", "lwl", "tt"),
    Run("lwl_tt_forced", "lwl", "tt", forced=True),
    *[Run(f"lwl_{corner}", "lwl", corner) for corner in ("fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold")],
]}

# (what is compared, the run, its reference)
PAIRS = [
    ("step control against a forced 10 ps step", "static_tt", "static_tt_forced"),
    ("step control against a forced 10 ps step", "lwl_tt", "lwl_tt_forced"),
    ("reduced block against Magic's full netlist", "static_tt", "static_tt_full"),
    ("reduced block against Magic's full netlist", "static_sf_cold", "static_sf_cold_full"),
    ("reduced block against Magic's full netlist", "static_fs_hot", "static_fs_hot_full"),
    ("step control against a forced 10 ps step", "static_fs_hot", "static_fs_hot_forced"),
    ("step control against a forced 10 ps step, Magic's full netlist", "static_fs_hot_full", "static_fs_hot_full_forced"),
    ("reduced block against Magic's full netlist, both at a forced 10 ps step", "static_fs_hot_forced",
     "static_fs_hot_full_forced"),
]

TRAN = re.compile(r"^tran (\S+) (\S+) 0 (\S+)$", re.M)


class StudyError(RuntimeError):
    pass


def forced_deck(text: str, source: str) -> str:
    """The deck with every transient at a forced 10 ps step and trtol back at ngspice's default."""
    found = TRAN.findall(text)
    if not found:
        raise StudyError(f"{source}: no `tran STEP STOP 0 MAX` line")
    out = TRAN.sub(lambda m: f"tran 10p {m.group(2)} 0 10p", text)
    if "trtol=1" not in out:
        raise StudyError(f"{source}: no trtol=1 option to take out")
    out = out.replace(".options trtol=1\n", "").replace(" trtol=1", "")
    return f"* {source} with a forced 10 ps step, written by doc/studies/ci_budget/run.py\n" + out


def forced_config() -> str:
    """A copy of the configuration whose benches point at the forced decks."""
    text = (ROOT / CONFIG).read_text()
    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    for bench in ("static", "lwl"):
        deck = f"benches/{bench}.sp"
        (OUT / "decks" / f"{bench}.sp").write_text(forced_deck((ROOT / deck).read_text(), deck))
        line = f'deck = "{deck}"'
        if text.count(line) != 1:
            raise StudyError(f"{CONFIG}: `{line}` found {text.count(line)} times")
        text = text.replace(line, f'deck = "build/ci_budget/decks/{bench}.sp"')
    path = OUT / "sram16x16_forced.toml"
    path.write_text(text)
    return str(path.relative_to(ROOT))


def parse(stdout: str, bench: str, corner: str) -> dict[str, float]:
    """The figures of signoff sim's line `BENCH CORNER: name=value, ...`."""
    found = re.findall(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", stdout, re.M)
    if len(found) != 1:
        raise StudyError(f"{bench} at {corner}: signoff sim printed {len(found)} figure lines")
    figures = {}
    for item in found[0].split(", "):
        name, _, value = item.partition("=")
        try:
            figures[name] = float(value)
        except ValueError:
            raise StudyError(f"{bench} at {corner}: {item!r} is not name=number") from None
    return figures


def simulate(run: Run, config: str) -> dict:
    folder = OUT / run.name
    command = ["signoff", "sim", config, run.bench, "--corner", run.corner, "--out", str((folder / "sim").relative_to(ROOT))]
    if run.full:
        command += FULL
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "stdout.txt", "w") as out:
        process = subprocess.Popen(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    stdout = (folder / "stdout.txt").read_text()
    result = {"run": run.name, "exit": os.waitstatus_to_exitcode(status),
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 1), "command": " ".join(command)}
    result["figures"] = parse(stdout, run.bench, run.corner)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def kind(name: str) -> tuple[str, float, float] | None:
    """(unit, agreement, scale to the unit) of a figure from its name; None for a figure not compared.
    Levels end in _mv and times in _ns; a t_ figure is a time that the deck prints in seconds. The
    figures that the decks print in volts repeat their _mv figures and are not compared again."""
    if name.endswith("_mv"):
        return "mV", LEVEL_MV, 1.0
    if name.endswith("_ns"):
        return "ns", TIME_NS, 1.0
    if name.startswith("t_"):
        return "ns", TIME_NS, 1e9
    return None


def compare(figures: dict[str, float], reference: dict[str, float]) -> list[tuple[str, float, float, float, bool]]:
    """(figure, value, reference, change, within), in mV or ns, for each compared figure of the reference."""
    rows = []
    for name, ref in reference.items():
        unit = kind(name)
        if unit is None:
            continue
        if name not in figures:
            raise StudyError(f"{name}: in the reference, not in the run")
        value, ref = figures[name] * unit[2], ref * unit[2]
        change = value - ref
        if not math.isfinite(change):
            raise StudyError(f"{name}: not a finite number")
        rows.append((name, value, ref, change, abs(change) <= unit[1] + 1e-12))
    if not rows:
        raise StudyError("no figure in mV or ns to compare")
    return rows


def largest(rows: list[tuple[str, float, float, float, bool]], unit: str) -> tuple[str, float] | None:
    """The figure of this unit that moved most, with its change."""
    picked = [(name, change) for name, _, _, change, _ in rows if kind(name)[0] == unit]
    return max(picked, key=lambda item: abs(item[1])) if picked else None


def table() -> str:
    results = {}
    for path in sorted(OUT.glob("*/result.json")):
        result = json.loads(path.read_text())
        results[result["run"]] = result
    lines = ["* generated by doc/studies/ci_budget/run.py --table from the runs under build/ci_budget "
             "(each: the command in its row)", ""]
    lines += ["## CPU per run (signoff sim of one bench at one corner, one ngspice thread)", "",
              "| run | exit | CPU s | command |", "|---|---|---|---|"]
    for name in RUNS:
        if name in results:
            r = results[name]
            command = r["command"].replace(f"{ROOT}/", "")
            lines.append(f"| {name} | {r['exit']} | {r['cpu_s']} | `{command}` |")
        else:
            lines.append(f"| {name} | not run | | |")
    for bench, corners in (("static", ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot")),
                           ("lwl", ("tt", "fs_cold", "fs_hot", "sf_cold", "sf_hot", "ss_cold"))):
        done = [corner for corner in corners if f"{bench}_{corner}" in results]
        if not done:
            continue
        names = [name for name in results[f"{bench}_{done[0]}"]["figures"] if kind(name)
                 and not name.startswith("wl_peak_")]
        lines += ["", f"## {bench}: figures per corner (step control{'; reduced block' if bench == 'static' else ''}; the runs above)", "",
                  "| figure | " + " | ".join(done) + " |", "|---|" + "---|" * len(done)]
        for name in names:
            lines.append(f"| {name} | " + " | ".join(f"{results[f'{bench}_{corner}']['figures'].get(name, float('nan')):g}"
                                                     for corner in done) + " |")
    lines += ["", "## Rates (ngspice's rusage all; op = analysis less transient; per ns = transient CPU-s / simulated ns)", "",
              "| run | simulated ns | equations | op CPU-s | transient CPU-s | CPU-s per ns | timepoints | process CPU-s |",
              "|---|---|---|---|---|---|---|---|"]
    for name in ("rate_lwl", "rate_trim", "rate_block"):
        path = OUT / name / "result.json"
        if not path.is_file():
            lines.append(f"| {name} | not run | | | | | | |")
            continue
        r = json.loads(path.read_text())
        lines.append(f"| {name} | {r['stop_ns']:g} | {r['equations']:g} | {r['op_s']} | {r['tran_s']} | {r['per_ns']} | "
                     f"{r['timepoints']:g} | {r['cpu_s']} |")
    for what, run, ref in PAIRS:
        lines += ["", f"## {what}: {run} against {ref}", ""]
        if run not in results or ref not in results:
            lines.append("not run")
            continue
        rows = compare(results[run]["figures"], results[ref]["figures"])
        lines += ["| figure | unit | run | reference | change | within 2 mV or 10 ps |", "|---|---|---|---|---|---|"]
        for name, value, reference, change, within in rows:
            lines.append(f"| {name} | {kind(name)[0]} | {value:.6g} | {reference:.6g} | {change:+.4f} | "
                         f"{'yes' if within else 'NO'} |")
        for unit in ("mV", "ns"):
            moved = largest(rows, unit)
            if moved:
                lines.append(f"\nlargest change in {unit}: {moved[0]} {moved[1]:+.4f} {unit}")
        lines.append(f"\nholds: {'yes' if all(row[4] for row in rows) else 'no'}")
    return "\n".join(lines) + "\n"


# The trim's and the block's rates: one 20 ns run of the reduced netlist, a read of the word of row 15
# (4 to 9 ns) and a boosted write of its inverse (14 to 19 ns), with the controls of the study "Simulation
# rate of the extracted block" (doc/studies/block_rate), step control as in the benches, at tt.
EDGE = 0.1


def pulse(edges: list[float]) -> str:
    """A pwl that toggles between 0 and vdd at each edge (ns, 50 % points), starting low."""
    points, level = ["0 0"], "0"
    for edge in edges:
        new = "{vdd}" if level == "0" else "0"
        points.append(f"{edge - EDGE / 2:.3f}n {level} {edge + EDGE / 2:.3f}n {new}")
        level = new
    return "pwl(" + " ".join(points) + ")"


def port_node(port: str) -> str:
    fixed = {"VDD": "vdd", "VSS": "0", "SLEEP": "0", "RSEL[15]": "rsel15", "CSEL[3]": "csel3"}
    if port in fixed:
        return fixed[port]
    if port.startswith(("RSEL[", "CSEL[")):
        return "0"
    if port.startswith("DIN["):
        return "din"
    return port.lower().replace("[", "").replace("]", "")


def access_deck(cols: int) -> str:
    """The 20 ns access on the reduced trim (cols 4) or block (cols 16); the word is row 15, the
    columns that CSEL[3] selects, which hold 1 (rows 0 to 14 hold 1, the rest of row 15 holds 0)."""
    sys.path.insert(0, str(ROOT))
    from libas import sim
    from libas.block import Block
    name = f"libas_sram16x{cols}"
    ports = Block(16, cols, 4, name).ports()
    cells = [(row, col, 1 if row < 15 or col % 4 == 3 else 0) for row in range(16) for col in range(cols)]
    lines = [f"* access: {name} (reduced), read then boosted write of the word of row 15 under CSEL[3], at tt; "
             "written by doc/studies/ci_budget/run.py",
             *sim.corner("tt").header().splitlines()[1:],
             ".option seed=1",
             f".include {ROOT / 'build' / 'reduced' / f'{name}.spice'}",
             ".options klu noopiter trtol=1",
             "vdd vdd 0 {vdd}",
             f"vpre pre_n 0 {pulse([4.0, 9.0, 14.0, 19.0])}",
             f"vren ren 0 {pulse([4.0, 9.0, 14.0, 19.0])}",
             f"vrsel rsel15 0 {pulse([4.5, 8.5, 14.5, 18.5])}",
             f"vcsel csel3 0 {pulse([4.5, 8.5, 14.5, 18.5])}",
             f"vsen sen 0 {pulse([7.75, 9.0])}",
             f"vwe we 0 {pulse([14.0, 19.0])}",
             f"vboost boost_en 0 {pulse([16.5, 19.0])}",
             "vdin din 0 0",
             f"xdut {' '.join(port_node(port) for port in ports)} {name}"]
    for row, col, q in cells:
        high, low = ("{vdd}", "0") if q else ("0", "{vdd}")
        lines.append(f".ic v(xdut.q_{row}_{col})={high} v(xdut.qb_{row}_{col})={low}")
        lines.append(f".nodeset v(xdut.q_{row}_{col})={high} v(xdut.qb_{row}_{col})={low}")
    lines += [".save v(wlmon) v(blmon) v(blbmon) v(xdut.q_15_3) v(xdut.qb_15_3)",
              ".control", "tran 10p 20n 0 50p",
              "meas tran wl_peak max v(wlmon) from=4n to=10n",
              "meas tran bl_low min v(blmon) from=14n to=20n",
              "let wl_read_mv = wl_peak * 1000", "let bl_write_mv = bl_low * 1000",
              "let last = length(time) - 1", "let q_end_v = v(xdut.q_15_3)[last]",
              "print wl_read_mv", "print bl_write_mv", "print q_end_v", "rusage all", ".endc", ".end", ""]
    return "\n".join(lines)


USAGE = {"analysis_s": "Total analysis time (seconds)", "tran_s": "Transient analysis time",
         "timepoints": "Transient timepoints", "equations": "Circuit Equations"}


def usage(log: str, source: str) -> dict[str, float]:
    """ngspice's own counts from `rusage all`; the op is the analysis time less the transient's."""
    out = {}
    for key, label in USAGE.items():
        found = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)", log, re.M)
        if not found:
            raise StudyError(f"{source}: no {label!r} (rusage all)")
        out[key] = float(found[-1])
    out["op_s"] = round(out["analysis_s"] - out["tran_s"], 2)
    return out


def rate(name: str, deck: str, stop_ns: float) -> dict:
    """Run a deck with `rusage all` in build/ci_budget/rate_NAME; CPU-s per simulated ns of its transient."""
    sys.path.insert(0, str(ROOT))
    from libas import sim
    folder = OUT / f"rate_{name}"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = sim.pdk_models() / "osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" + "".join(
        f"osdi {osdi}/{model}.osdi\n" for model in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")))
    (folder / "run.sp").write_text(deck)
    env = {k: v for k, v in os.environ.items() if k != "SPICE_USERINIT_DIR"}
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env)
        _, status, used = os.wait4(process.pid, 0)
    text = (folder / "run.log").read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0:
        raise StudyError(f"{folder}/run.log: ngspice exit {os.waitstatus_to_exitcode(status)}")
    result = {"run": f"rate_{name}", "stop_ns": stop_ns, "cpu_s": round(used.ru_utime + used.ru_stime, 1), **usage(text, name)}
    result["per_ns"] = round(result["tran_s"] / stop_ns, 3)
    for figure in ("wl_read_mv", "bl_write_mv", "q_end_v", "wl_first_mv", "vwl_wake_ns"):
        found = re.findall(rf"^{figure}\s*=\s*(\S+)", text, re.M)
        if found:
            result[figure] = float(found[-1])
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def lwl_rate_deck() -> str:
    """The lwl run at tt as signoff wrote it (build/ci_budget/lwl_tt), with `rusage all` at its end."""
    path = OUT / "lwl_tt" / "sim" / "spec" / "lwl" / "tt" / "run.sp"
    if not path.is_file():
        raise StudyError(f"{path}: run lwl_tt first")
    text = path.read_text()
    if text.count(".endc") != 1:
        raise StudyError(f"{path}: expected one .endc")
    cells = path.parent / "cells.spice"
    return text.replace(".include cells.spice", f".include {cells}").replace(".endc", "rusage all\n.endc")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="*", help=f"of {', '.join(RUNS)}; default all")
    parser.add_argument("-j", type=int, default=2, help="runs at once")
    parser.add_argument("--table", action="store_true")
    parser.add_argument("--rates", action="store_true", help="the lwl and trim rates (ngspice's rusage)")
    args = parser.parse_args(argv)
    if args.rates:
        with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
            runs = [pool.submit(rate, "lwl", lwl_rate_deck(), 181.0), pool.submit(rate, "trim", access_deck(4), 20.0),
                    pool.submit(rate, "block", access_deck(16), 20.0)]
            for run in runs:
                print(json.dumps(run.result()))
        return 0
    if args.table:
        text = table()
        (HERE / "results.txt").write_text(text)
        print(text, end="")
        return 0
    unknown = [name for name in args.runs if name not in RUNS]
    if unknown:
        parser.error(f"unknown runs {unknown}")
    forced = forced_config()
    chosen = [RUNS[name] for name in (args.runs or RUNS)]
    # The full runs extract the block with Magic; one at a time, in one worker
    full = [run for run in chosen if run.full]
    rest = [run for run in chosen if not run.full]

    def one(run: Run) -> str:
        try:
            result = simulate(run, forced if run.forced else CONFIG)
            return f"{run.name}: exit {result['exit']}, {result['cpu_s']} CPU-s"
        except StudyError as error:
            return f"{run.name}: {error}"

    def chain(runs: list[Run]) -> list[str]:
        return [one(run) for run in runs]

    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        futures = [pool.submit(chain, full)] if full else []
        futures += [pool.submit(chain, [run]) for run in rest]
        for future in futures:
            for line in future.result():
                print(line, flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
