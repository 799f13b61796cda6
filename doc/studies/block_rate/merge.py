"""Copy of an extracted netlist with every resistor below a threshold shorted.

    .venv/bin/python doc/studies/block_rate/merge.py NETLIST OHMS OUT [NET ...]

Resistors of the nets named after OUT are shorted whatever their value.
"""

from __future__ import annotations

import dataclasses
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class MergeError(ValueError):
    """A netlist that cannot be merged."""


def value(text: str) -> float:
    found = NUMBER.match(text)
    if not found:
        raise MergeError(f"{text!r} is not a SPICE number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


@dataclasses.dataclass(frozen=True)
class Merged:
    text: str
    resistors_before: int
    resistors_after: int
    capacitors_before: int
    capacitors_after: int
    nodes_before: int
    nodes_after: int

    def counts(self) -> dict[str, int]:
        return {field.name: getattr(self, field.name) for field in dataclasses.fields(self) if field.name != "text"}


def net(node: str) -> str:
    return node.split("__")[0]


def merge(text: str, threshold: float, nets: tuple[str, ...] = ()) -> Merged:
    if threshold <= 0:
        raise MergeError(f"threshold {threshold} ohm: must be positive")
    lines = text.splitlines()
    header = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(header) != 1 or len(ends) != 1 or ends[0] < header[0]:
        raise MergeError("expected exactly one .subckt ... .ends")
    ports = lines[header[0]].split()[2:]
    if not ports:
        raise MergeError(".subckt line has no ports")

    # Cards: name, nodes, rest
    cards = []
    for line in lines[header[0] + 1:ends[0]]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        kind = fields[0][0].upper()
        if kind in "RC":
            if len(fields) < 4:
                raise MergeError(f"short card: {line!r}")
            cards.append((kind, fields[0], fields[1:3], fields[3:]))
        elif kind == "X":
            terminals = [f for f in fields[1:] if "=" not in f]
            if len(terminals) < 2:
                raise MergeError(f"short card: {line!r}")
            cards.append((kind, fields[0], terminals[:-1], [terminals[-1]] + [f for f in fields[1:] if "=" in f]))
        else:
            raise MergeError(f"unexpected card: {line!r}")

    # Union of the nodes of every small resistor
    parent: dict[str, str] = {}

    def find(node: str) -> str:
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    def kept(node: str) -> bool:
        return node in ports or "__" not in node

    def rank(node: str) -> tuple:
        return (node not in ports, "__" in node, len(node), node)

    def shorted(terminals: list[str], rest: list[str]) -> bool:
        return value(rest[0]) < threshold or (net(terminals[0]) in nets and net(terminals[1]) in nets)

    nodes = {node for _, _, terminals, _ in cards for node in terminals}
    for kind, name, terminals, rest in cards:
        if kind == "R" and shorted(terminals, rest):
            a, b = find(terminals[0]), find(terminals[1])
            if a == b:
                continue
            if kept(a) and kept(b):
                raise MergeError(f"{name} would join two named nets, {a} and {b}")
            first, second = sorted((a, b), key=rank)
            parent[second] = first

    # Rewrite
    body = []
    counts = {"R": [0, 0], "C": [0, 0]}
    for kind, name, terminals, rest in cards:
        new = [find(node) for node in terminals]
        if kind in counts:
            counts[kind][0] += 1
            if new[0] == new[1] or (kind == "R" and shorted(terminals, rest)):
                continue
            counts[kind][1] += 1
        body.append(" ".join([name, *new, *rest]))
    after = {find(node) for node in nodes}
    out = [*lines[:header[0] + 1], *body, *lines[ends[0]:]]
    return Merged("\n".join(out) + "\n", counts["R"][0], counts["R"][1], counts["C"][0], counts["C"][1],
                  len(nodes), len(after))


def main(argv: list[str]) -> int:
    if len(argv) < 3:
        print("usage: merge.py NETLIST OHMS OUT [NET ...]", file=sys.stderr)
        return 2
    try:
        merged = merge(Path(argv[0]).read_text(), value(argv[1]), tuple(argv[3:]))
    except (OSError, MergeError) as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(merged.text)
    for name, count in merged.counts().items():
        print(f"{name} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
