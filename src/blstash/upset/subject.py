"""What the upset engine strikes: a latch's netlist, its storage nodes and control nets."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import balloon as bl
from .. import schematic
from ..cells import rlat
from ..errors import BlstashError
from ..oracle import search

# the balloon latches that have a netlist description
BALLOON_CELLS = {rlat.name(r): r for r in bl.RECOVER}

# Kit latches, by what their netlist calls the storage nodes. follows: True where the
# node holds D in hold mode.
KIT = {
    "sg13g2_dlhq_1": dict(d="D", gate="GATE", q="Q", power="VDD", ground="VSS",
                          nodes={"qint": True, "qint_b": False}),
}


@dataclass(frozen=True)
class Subject:
    cell: str
    netlist: Path
    source: str                      # "extracted", "schematic" or "given"
    ports: tuple[str, ...]
    nodes: dict[str, bool]           # storage node -> holds D (else !D)
    controls: dict[str, str] = field(default_factory=dict)   # control net -> node it writes
    d: str = "D"
    gate: str = "GATE"
    q: str = "Q"
    power: str = "VDDR"
    ground: str = "VSS"
    others: tuple[str, ...] = ()     # supplies held at VDD beside the power pin
    recover: int | None = None       # the balloon's, for the oracle

    def expected(self, net: str, d: int) -> int:
        """The value a storage node or control net holds in hold mode with D = d stored."""
        if net in self.nodes:
            return d if self.nodes[net] else 1 - d
        if net in self.controls:
            return 1                 # GATEB while GATE = 0
        raise BlstashError(f"{self.cell}: {net!r} is neither a storage node nor a control net; "
                           f"it has {', '.join([*self.nodes, *self.controls])}")

    def oracle(self, nets: tuple[str, ...], d: int) -> tuple[bool, tuple[str, ...]] | None:
        """The oracle's verdict on the nodes a list forces (a control net forces the node
        its TG writes), and the closure of that set; None for a latch with no balloon."""
        if self.recover is None:
            return None
        network = search.Network(bl.balloon(self.recover))
        forced = tuple(sorted({bl.node(self.controls.get(n, n), network.balloon) for n in nets}))
        verdict = search.upset(network, forced, d).recovered
        return verdict, tuple(f"N{k}" for k in search.closure(network, forced, d))

    def q_node(self) -> str | None:
        return f"N{bl.balloon(self.recover).q}" if self.recover is not None else None


def _ports(netlist: Path, cell: str) -> tuple[tuple[str, ...], str]:
    try:
        text = netlist.read_text()
    except OSError as e:
        raise BlstashError(f"{netlist}: cannot read the netlist ({e.strerror})") from None
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise BlstashError(f"{netlist}: no .subckt {cell}")
    body = text[m.end():]
    end = re.search(r"^\.ends\b", body, re.M | re.I)
    return tuple(m.group(1).split()), body[:end.start()] if end else body


def _check_nets(subject: Subject, body: str) -> None:
    words = {w.lower() for w in re.findall(r"[^\s=()]+", body)}
    missing = [n for n in (*subject.nodes, *subject.controls) if n.lower() not in words]
    if missing:
        raise BlstashError(f"{subject.netlist}: no net {', '.join(missing)} in .subckt {subject.cell}")
    pins = {subject.d, subject.gate, subject.q, subject.power, subject.ground, *subject.others}
    if {p.lower() for p in subject.ports} != {p.lower() for p in pins}:
        raise BlstashError(f"{subject.netlist}: .subckt {subject.cell} has pins {' '.join(subject.ports)}, "
                           f"expected {' '.join(sorted(pins))}")


def balloon_subject(cell: str, extracted: Path, work: Path, netlist: Path | None = None) -> Subject:
    """The netlist `signoff extract` wrote where it exists, else the schematic written into
    work/; `netlist` names another."""
    if cell not in BALLOON_CELLS:
        raise BlstashError(f"upset: {cell!r} has no balloon netlist; the cells that do: "
                           f"{', '.join(BALLOON_CELLS)}")
    recover = BALLOON_CELLS[cell]
    if netlist is not None:
        path, source = Path(netlist), "given"
    elif (extracted / f"{cell}.spice").is_file():
        path, source = extracted / f"{cell}.spice", "extracted"
    else:
        path, source = work / f"{cell}.schematic.spice", "schematic"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(schematic.spice(rlat.netlist(recover)))
    b = bl.balloon(recover)
    ports, body = _ports(path, cell)
    subject = Subject(cell, path, source, ports,
                      nodes={f"N{k}": b.follows_d[k] for k in b.nodes},
                      controls={rlat.gateb(k): f"N{k}" for k in b.written},
                      others=("VDDV",), recover=recover)
    _check_nets(subject, body)
    return subject


def kit_subject(cell: str, extracted: Path) -> Subject:
    if cell not in KIT:
        raise BlstashError(f"upset: no kit latch {cell!r}; the engine knows {', '.join(KIT)}")
    path = extracted / f"{cell}.spice"
    if not path.is_file():
        raise BlstashError(f"{path}: no such netlist (run `signoff extract signoff/blstash.toml {cell}`)")
    kit = KIT[cell]
    ports, body = _ports(path, cell)
    subject = Subject(cell, path, "extracted", ports, nodes=dict(kit["nodes"]), d=kit["d"],
                      gate=kit["gate"], q=kit["q"], power=kit["power"], ground=kit["ground"])
    _check_nets(subject, body)
    return subject
