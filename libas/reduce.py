"""Reduced netlists of the blocks: Magic's rc extraction with its wire resistors under 5 ohm merged.

Every device and every capacitor is kept. The blocks are signed off on these netlists (the
`extracted` of their [[cell]] entries), so `libas reduce` runs in every build, faulted copies too.
"""

from __future__ import annotations

import dataclasses
import re
import subprocess
from pathlib import Path

THRESHOLD_OHMS = 5.0
BLOCKS = ("libas_sram16x16", "libas_sram16x4")
# [vars] entries that name the reduced netlists; emptied for `signoff extract`, so that it extracts
NETLIST_VARS = ("block_netlist", "trim_netlist")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)


class ReduceError(ValueError):
    """A netlist that cannot be reduced."""


def value(text: str) -> float:
    found = NUMBER.match(text)
    if not found:
        raise ReduceError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


@dataclasses.dataclass(frozen=True)
class Reduced:
    text: str
    name: str
    devices: int
    resistors_before: int
    resistors_after: int
    capacitors: int
    farads: float
    nodes_before: int
    nodes_after: int

    def summary(self) -> str:
        return (f"{self.name}: {self.devices} devices, R {self.resistors_before} -> {self.resistors_after}, "
                f"nodes {self.nodes_before} -> {self.nodes_after}, C {self.capacitors} "
                f"({self.farads * 1e15:.1f} fF) kept")


@dataclasses.dataclass
class _Card:
    name: str
    nodes: list[str]
    rest: list[str]
    wire: bool


def _cards(body: list[str], source: str) -> list[_Card]:
    cards = []
    for line in body:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind in "RC" and len(fields) == 4:
            value(fields[3])
            cards.append(_Card(fields[0], fields[1:3], fields[3:], True))
        elif kind in "XRC":
            terminals = [field for field in fields[1:] if "=" not in field]
            if len(terminals) < 3:
                raise ReduceError(f"{source}: a device with fewer than two terminals and a model: {line!r}")
            cards.append(_Card(fields[0], terminals[:-1], [terminals[-1], *[f for f in fields[1:] if "=" in f]], False))
        else:
            raise ReduceError(f"{source}: unexpected card: {line!r}")
    return cards


def reduce(text: str, source: str = "netlist", threshold: float = THRESHOLD_OHMS) -> Reduced:
    """Merge the nodes of each wire resistor under threshold. A resistor whose two ends both carry a
    name (a port, or a net's own name, which benches probe) is kept, so no name is lost."""
    if threshold <= 0:
        raise ReduceError(f"threshold {threshold} ohm: must be positive")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1 or ends[0] < header[0]:
        raise ReduceError(f"{source}: expected exactly one .subckt ... .ends")
    words = lines[header[0]].split()
    if len(words) < 3:
        raise ReduceError(f"{source}: the .subckt line has no ports")
    name, ports = words[1], set(words[2:])
    cards = _cards(lines[header[0] + 1:ends[0]], source)
    if not any(not card.wire for card in cards):
        raise ReduceError(f"{source}: no device")

    parent: dict[str, str] = {}

    def find(node: str) -> str:
        while parent.get(node, node) != node:
            parent[node] = parent.get(parent[node], parent[node])
            node = parent[node]
        return node

    def named(node: str) -> bool:
        return node in ports or "__" not in node

    def rank(node: str) -> tuple:
        return (node not in ports, "__" in node, len(node), node)

    merged = set()
    for card in cards:
        if card.wire and card.name[0].upper() == "R" and value(card.rest[0]) < threshold:
            a, b = find(card.nodes[0]), find(card.nodes[1])
            if a == b:
                merged.add(card.name)
                continue
            if named(a) and named(b):
                continue
            first, second = sorted((a, b), key=rank)
            parent[second] = first
            merged.add(card.name)

    body, resistors, capacitors, farads = [], [0, 0], 0, 0.0
    for card in cards:
        if card.wire and card.name[0].upper() == "R":
            resistors[0] += 1
            # A resistor whose ends now meet carries no current
            if card.name in merged or find(card.nodes[0]) == find(card.nodes[1]):
                continue
            resistors[1] += 1
        elif card.wire:
            capacitors += 1
            farads += value(card.rest[0])
        body.append(" ".join([card.name, *(find(node) for node in card.nodes), *card.rest]))
    nodes = {node for card in cards for node in card.nodes}
    first = (f"* {name}, reduced by libas (python -m libas reduce) from {source}: wire resistors under "
             f"{threshold:g} ohm merged, every device and capacitor kept")
    out = [first, *(line for line in lines[1:header[0]] if line.strip()), lines[header[0]], *body, *lines[ends[0]:]]
    return Reduced("\n".join(out) + "\n", name, sum(not card.wire for card in cards), resistors[0], resistors[1],
                   capacitors, farads, len(nodes), len({find(node) for node in nodes}))


def reduce_file(source: Path, target: Path, shown: str | None = None) -> Reduced:
    try:
        text = source.read_text()
    except OSError as error:
        raise ReduceError(f"{source}: cannot be read: {error.strerror or error}") from None
    if not text.startswith("* ") or ", extracted by Magic" not in text.splitlines()[0]:
        raise ReduceError(f"{source}: not a netlist that signoff extract wrote (its first line names Magic)")
    reduced = reduce(text, shown or str(source))
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(reduced.text)
    return reduced


def extract_and_reduce(root: Path, config: str, out: Path) -> list[Reduced]:
    """`signoff extract` of both blocks (Magic's netlists, with the reduced ones taken out of the
    configuration), then a reduced netlist of each under out."""
    defines = [argument for var in NETLIST_VARS for argument in ("-D", f"{var}=")]
    done = subprocess.run(["signoff", "extract", config, *defines, *BLOCKS], cwd=root, capture_output=True, text=True)
    if done.returncode != 0:
        raise ReduceError(f"signoff extract of {', '.join(BLOCKS)} failed (exit {done.returncode}):\n"
                          f"{done.stdout}{done.stderr}".rstrip())
    return [reduce_file(root / "build" / "extracted" / f"{block}.spice", out / f"{block}.spice",
                        f"build/extracted/{block}.spice") for block in BLOCKS]
