"""Characterising blstash's cells into Liberty and Verilog, and the kit's cells for the
comparison with the kit's own Liberty."""
from __future__ import annotations

import os
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import BlstashError, KitError
from . import cell as cellmod
from . import latch, liberty
from .engine import Grid, Subject, parallel, subckt_ports
from .measure import Thresholds
from .spice import Corner

NS, PF = 1e-9, 1e-12
# design choice: the kit's drive-1 table indices (its typ Liberty's TIMING_DELAY_7x7ds1),
# so that every table lines up with the kit's for comparison
KIT_TEMPLATE = "TIMING_DELAY_7x7ds1"
# design choice: Verilog specify delays are the tables' entry at the second slew and
# second load (0.0966 ns, 23.4 fF in the kit's indices), an in-block edge and fanout
SPECIFY_POINT = (1, 1)
GENERATOR = "blstash (src/blstash/char/)"
# the median |error| of delays and of slews against the kit's tables that the engine must
# meet on a kit cell
KIT_TOLERANCE = 0.10


def kit_lib(corner: Corner) -> Path:
    """The kit's sg13g2_stdcell Liberty of the same process, voltage and temperature."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    word = {"tt": "typ", "ss": "slow", "ff": "fast"}.get(corner.process)
    if word is None:
        raise KitError(f"corner {corner.name}: the kit's Liberty has no {corner.process} corner")
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    path = Path(root) / f"ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{word}_{volts}V_{temp}C.lib"
    if not path.is_file():
        raise KitError(f"{path}: no such file (the kit's Liberty for corner {corner.name})")
    return path


def kit_grid(corner: Corner) -> Grid:
    head, _ = liberty.read_cell(kit_lib(corner), "sg13g2_inv_1")
    template = head.one("lu_table_template", KIT_TEMPLATE)
    return Grid(tuple(template.numbers("index_1") * NS), tuple(template.numbers("index_2") * PF))


def thresholds(head: liberty.Group) -> Thresholds:
    def pct(name):
        values = {float(head.attrs[f"{name}_{edge}"]) for edge in ("rise", "fall") if f"{name}_{edge}" in head.attrs}
        if len(values) != 1:
            raise BlstashError(f"{head.name}: {name} is missing or differs between rise and fall")
        return values.pop() / 100
    if pct("output_threshold_pct") != pct("input_threshold_pct"):
        raise BlstashError(f"{head.name}: input and output delay thresholds differ, which the measure does not take")
    if float(head.attrs.get("slew_derate_from_library", 1)) != 1:
        raise BlstashError(f"{head.name}: slew_derate_from_library is not 1, which the measure does not take")
    return Thresholds(pct("input_threshold_pct"), pct("slew_lower_threshold_pct"), pct("slew_upper_threshold_pct"))


# blstash's own cells

def own_subject(name: str, extracted: Path) -> tuple[Subject, liberty.Extra]:
    from .. import library
    if name not in library.CELLS:
        raise library.unknown(name)
    mod = library.CELLS[name]
    nl = mod.netlist()
    grounds = tuple(p for p in nl.supplies if p == "VSS")
    powers = tuple(p for p in nl.supplies if p != "VSS")
    subject = Subject(name, extracted / f"{name}.spice", nl.inputs, nl.outputs, dict(nl.function), grounds, powers)
    lib = mod.LIBERTY
    extra = liberty.Extra(area=library.area_um2(name), pg_types=lib["pg_types"], related_power=nl.power,
                          related_ground="VSS", cell_attrs=lib.get("cell", ()), pin_attrs=lib.get("pins", {}),
                          pg_attrs=lib.get("pg_attrs", {}))
    return subject.with_ports(), extra


def own_roles(name: str) -> latch.Roles | None:
    """A latch's pins and storage nodes, None for a cell with no state."""
    from .. import library
    mod = library.CELLS[name]
    nl = mod.netlist()
    if not nl.latch:
        return None
    q, gate, d = nl.latch
    return latch.Roles(d, gate, q, mod.storage())


def _timed(task):
    def run():
        start = time.perf_counter()
        result = task()
        return result, time.perf_counter() - start
    return run


def characterise(subjects: list[Subject], corners: list[Corner], grid: Grid, folder: Path,
                 jobs: int, th: Thresholds, roles: dict | None = None) -> tuple[dict, dict]:
    """Every sweep of every subject at every corner on one pool of `jobs` ngspice runs;
    `roles` names the latches among them. Returns the figures and, for each (cell, corner),
    the seconds of each run."""
    roles = roles or {}
    keys, tasks = [], []
    for corner in corners:
        for subject in subjects:
            where = folder / subject.name / corner.name
            if subject.name in roles:
                found = latch.tasks(subject, corner, roles[subject.name], grid, where, th)
            else:
                found = cellmod.tasks(subject, corner, grid, where, th)
            for key, task in found:
                keys.append((subject.name, corner.name, key))
                tasks.append(_timed(task))
    results = parallel(tasks, jobs)
    figures, seconds = {}, {}
    for corner in corners:
        for subject in subjects:
            mine = [(key, r) for (name, cname, key), r in zip(keys, results) if (name, cname) == (subject.name, corner.name)]
            found = {k: r for k, (r, _) in mine}
            if subject.name in roles:
                figures[subject.name, corner.name] = latch.assemble(subject, corner, roles[subject.name], grid, found)
            else:
                figures[subject.name, corner.name] = cellmod.assemble(subject, corner, grid, found)
            seconds[subject.name, corner.name] = [t for _, (_, t) in mine]
    return figures, seconds


def specify(cell: liberty.Group) -> list[str]:
    """One specify path per timing group, at SPECIFY_POINT of its tables (ns)."""
    i, j = SPECIFY_POINT
    lines = []
    for pin in cell.all("pin"):
        for timing in pin.all("timing"):
            related = timing.attrs.get("related_pin")
            rise = timing.one("cell_rise").table()[i, j]
            fall = timing.one("cell_fall").table()[i, j]
            lines.append(f"    ({related} => {pin.name}) = ({rise:.3f}, {fall:.3f});")
    return lines


# the kit's cells

def kit_roles(name: str, corner: Corner) -> latch.Roles | None:
    """A kit latch's pins from its Liberty, and its storage nodes as the upset engine knows
    them; None for a cell with no latch group."""
    from ..upset.subject import KIT
    _, group = liberty.read_cell(kit_lib(corner), name)
    found = group.all("latch")
    if not found:
        return None
    if name not in KIT:
        raise BlstashError(f"{name}: a kit latch whose storage nodes are not known (src/blstash/upset/subject.py)")
    state = found[0].args[0]
    outputs = [p.name for p in group.all("pin") if p.attrs.get("function") == state]
    if len(outputs) != 1:
        raise BlstashError(f"{kit_lib(corner)}: {name} has {len(outputs)} pins whose function is {state}")
    return latch.Roles(found[0].attrs["data_in"], found[0].attrs["enable"], outputs[0], dict(KIT[name]["nodes"]))


def kit_subject(name: str, extracted: Path, corner: Corner) -> Subject:
    _, group = liberty.read_cell(kit_lib(corner), name)
    inputs, outputs, function = [], [], {}
    for pin in group.all("pin"):
        direction = pin.attrs.get("direction")
        if direction == "input":
            inputs.append(pin.name)
        elif direction == "output":
            outputs.append(pin.name)
            if "function" not in pin.attrs:
                raise BlstashError(f"{kit_lib(corner)}: {name} pin {pin.name} has no function")
            function[pin.name] = pin.attrs["function"]
        else:
            raise BlstashError(f"{kit_lib(corner)}: {name} pin {pin.name} is {direction}, not input or output")
    path = extracted / f"{name}.spice"
    rest = [p for p in subckt_ports(path, name) if p not in inputs + outputs]
    grounds = tuple(p for p in rest if p == "VSS")
    powers = tuple(p for p in rest if p != "VSS")
    return Subject(name, path, tuple(inputs), tuple(outputs), function, grounds, powers).with_ports()


@dataclass(frozen=True)
class Error:
    table: str         # related>output table name
    ours: np.ndarray   # s
    kit: np.ndarray    # s

    @property
    def relative(self) -> np.ndarray:
        return self.ours / self.kit - 1


def compare(fig: cellmod.Figures, corner: Corner) -> list[Error]:
    """Our tables against the kit's for the same cell, entry by entry."""
    _, group = liberty.read_cell(kit_lib(corner), fig.subject.name)
    found = []
    for (related, out), timing in fig.timings.items():
        pin = group.one("pin", out)
        theirs = [t for t in pin.all("timing") if t.attrs.get("related_pin") == related]
        if len(theirs) != 1:
            raise BlstashError(f"{kit_lib(corner)}: {fig.subject.name} has {len(theirs)} arcs {related} to {out}")
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            table = theirs[0].one(name)
            rows, columns = _entries(table.numbers("index_1") * NS, fig.grid.slews), \
                _entries(table.numbers("index_2") * PF, fig.grid.loads)
            if rows is None or columns is None:
                raise BlstashError(f"{fig.subject.name} {related}>{out} {name}: the kit's indices differ from the grid")
            kit = table.table()[np.ix_(rows, columns)] * NS
            found.append(Error(f"{related}>{out} {name}", timing.worst(name), kit))
    return found


def _entries(kit: np.ndarray, ours) -> list[int] | None:
    """Where each of our index values stands in the kit's, None if one is not there."""
    found = []
    for value in ours:
        hit = np.flatnonzero(np.isclose(kit, value, rtol=1e-6, atol=0))
        if len(hit) != 1:
            return None
        found.append(int(hit[0]))
    return found


def constraints(fig, corner: Corner) -> list[tuple[str, np.ndarray, np.ndarray]]:
    """A latch's setup, hold and least pulse against the kit's, at our slews (s)."""
    _, group = liberty.read_cell(kit_lib(corner), fig.subject.name)
    r = fig.roles
    found = []
    for timing in group.one("pin", r.d).all("timing"):
        kind = timing.attrs.get("timing_type", "").replace("_falling", "")
        if kind not in ("setup", "hold"):
            continue
        for edge in ("rise", "fall"):
            table = timing.one(f"{edge}_constraint")
            rows = _entries(table.numbers("index_1") * NS, fig.slews)
            columns = _entries(table.numbers("index_2") * NS, fig.slews)
            if rows is None or columns is None:
                raise BlstashError(f"{fig.subject.name} {kind} {edge}: the kit's indices differ from ours")
            found.append((f"{kind} {edge}", getattr(fig, kind)[edge], table.table()[np.ix_(rows, columns)] * NS))
    for timing in group.one("pin", r.gate).all("timing"):
        if timing.attrs.get("timing_type") == "min_pulse_width":
            table = timing.one("rise_constraint")
            columns = _entries(table.numbers("index_1") * NS, fig.slews)
            if columns is None:
                raise BlstashError(f"{fig.subject.name} pulse: the kit's indices differ from ours")
            found.append(("pulse", fig.pulse, table.table().ravel()[columns] * NS))
    return found


def medians(errors: list[Error]) -> dict[str, float]:
    """Median of |ours/kit - 1| over every entry, for delays and for slews."""
    delays = np.concatenate([np.empty(0), *[e.relative.ravel() for e in errors if "cell_" in e.table]])
    slews = np.concatenate([np.empty(0), *[e.relative.ravel() for e in errors if "transition" in e.table]])
    if not delays.size or not slews.size:
        raise BlstashError("no delay or no slew table to compare")
    return {"delay": float(np.median(np.abs(delays))), "slew": float(np.median(np.abs(slews))),
            "delay_signed": float(np.median(delays)), "slew_signed": float(np.median(slews))}


def kit_extra(name: str, corner: Corner) -> liberty.Extra:
    """The Liberty frame of a kit cell characterised here, with the kit's area."""
    _, group = liberty.read_cell(kit_lib(corner), name)
    return liberty.Extra(area=float(group.attrs["area"]), pg_types={"VDD": "primary_power", "VSS": "primary_ground"},
                         related_power="VDD", related_ground="VSS")
