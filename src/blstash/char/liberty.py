"""Liberty: the writer of blstash's library files, and a reader for them and the kit's."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import BlstashError
from .cell import Figures
from .logic import states, when
from .measure import Thresholds

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12


# reader

@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict = field(default_factory=dict)       # simple and complex attributes: name -> value or list
    groups: list = field(default_factory=list)
    every: list = field(default_factory=list)       # complex attributes in order, repeats kept
    parent: "Group | None" = field(default=None, repr=False)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def all(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [g for g in self.all(kind) if name is None or g.name == name]
        if len(found) != 1:
            raise BlstashError(f"{self.kind} {self.name}: {len(found)} groups {kind}{f' ({name})' if name else ''}, expected one")
        return found[0]

    def numbers(self, attr: str) -> np.ndarray:
        value = self.attrs.get(attr)
        if value is None:
            raise BlstashError(f"{self.kind} {self.name}: no {attr}")
        text = " ".join(value if isinstance(value, list) else [value])
        try:
            return np.array([float(x) for x in re.split(r"[,\s]+", text.strip()) if x])
        except ValueError:
            raise BlstashError(f"{self.kind} {self.name}: {attr} is not a list of numbers") from None

    def index(self, attr: str) -> np.ndarray | None:
        """The group's own index, else its template's (None where neither has one)."""
        if attr in self.attrs:
            return self.numbers(attr)
        owner = self.parent
        while owner is not None:
            for kind in ("lu_table_template", "power_lut_template"):
                for template in owner.all(kind):
                    if template.name == self.name:
                        return template.numbers(attr) if attr in template.attrs else None
            owner = owner.parent
        if self.name != "scalar":
            raise BlstashError(f"{self.kind}: no template {self.name}")
        return None

    def table(self) -> np.ndarray:
        values = self.numbers("values")
        first = self.index("index_1")
        second = self.index("index_2")
        rows = 1 if first is None else len(first)
        columns = values.size // rows if second is None else len(second)
        if values.size != rows * columns:
            raise BlstashError(f"{self.kind}: {values.size} values do not fill {rows} x {columns}")
        return values.reshape(rows, columns)


TOKENS = re.compile(r'\s*(?:(/\*.*?\*/)|("(?:[^"\\]|\\.)*")|([{}();:,])|(\\\n)|([^\s{}();:,"]+))', re.S)


def _tokens(text: str, where: str):
    pos, end = 0, len(text.rstrip())
    while pos < end:
        m = TOKENS.match(text, pos)
        if not m:
            raise BlstashError(f"{where}: cannot read Liberty from {text[pos:pos + 40]!r}")
        pos = m.end()
        if m.group(1) or m.group(4):
            continue
        yield m.group(2)[1:-1] if m.group(2) else (m.group(3) or m.group(5))


def parse(text: str, where: str = "Liberty") -> Group:
    tokens = list(_tokens(text, where))
    pos = 0

    def expect(tok):
        nonlocal pos
        if pos >= len(tokens) or tokens[pos] != tok:
            got = tokens[pos] if pos < len(tokens) else "the end"
            raise BlstashError(f"{where}: expected {tok!r}, found {got!r}")
        pos += 1

    def statement(parent: Group):
        nonlocal pos
        name = tokens[pos]
        pos += 1
        if pos < len(tokens) and tokens[pos] == ":":
            pos += 1
            value = tokens[pos]
            pos += 1
            if pos < len(tokens) and tokens[pos] == ";":
                pos += 1
            parent.attrs[name] = value
            return
        expect("(")
        args = []
        while pos < len(tokens) and tokens[pos] != ")":
            if tokens[pos] != ",":
                args.append(tokens[pos])
            pos += 1
        expect(")")
        if pos < len(tokens) and tokens[pos] == "{":
            pos += 1
            group = Group(name, args, parent=parent)
            while pos < len(tokens) and tokens[pos] != "}":
                statement(group)
            expect("}")
            parent.groups.append(group)
        else:
            if pos < len(tokens) and tokens[pos] == ";":
                pos += 1
            parent.attrs[name] = args
            parent.every.append((name, args))

    root = Group("", [])
    try:
        while pos < len(tokens):
            statement(root)
    except IndexError:
        raise BlstashError(f"{where}: ends inside a group") from None
    if len(root.groups) != 1 or root.groups[0].kind != "library":
        raise BlstashError(f"{where}: not one library group")
    return root.groups[0]


def read(path: Path) -> Group:
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlstashError(f"{path}: no such Liberty file") from None
    return parse(text, str(path))


def read_cell(path: Path, cell: str) -> tuple[Group, Group]:
    """(the library's header, one cell), reading only that cell's text of a large file."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise BlstashError(f"{path}: no such Liberty file") from None
    start = re.search(rf"^\s*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text, re.M)
    if not start:
        raise BlstashError(f"{path}: no cell {cell}")
    depth, i = 0, start.end() - 1
    while True:
        if i >= len(text):
            raise BlstashError(f"{path}: cell {cell} is not closed")
        depth += {"{": 1, "}": -1}.get(text[i], 0)
        i += 1
        if depth == 0:
            break
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    head = text[:first.start()] + "\n" + text[start.start():i] + "\n}\n"
    library = parse(head, str(path))
    return library, library.one("cell", cell)


# writer

@dataclass(frozen=True)
class Extra:
    """What the Liberty of a blstash cell states beyond its figures."""
    area: float                        # um2
    pg_types: dict                     # pg pin -> pg_type
    related_power: str
    related_ground: str
    cell_attrs: tuple = ()             # (name, value) pairs
    pin_attrs: dict = field(default_factory=dict)     # pin -> (name, value) pairs
    pg_attrs: dict = field(default_factory=dict)      # pg pin -> (name, value) pairs


def _row(values) -> str:
    return ", ".join(f"{v:.6g}" for v in values)


def _table(kind: str, template: str, values: np.ndarray, scale: float, pad: str, index=()) -> list[str]:
    """index: the table's own index_1 (and index_2), in the library's units, where they
    differ from its template's."""
    rows = [f'{pad}    "{_row(r / scale)}"' for r in np.atleast_2d(values)]
    own = [f'{pad}  index_{k} ("{_row(axis)}");' for k, axis in enumerate(index, 1)]
    return [f"{pad}{kind} ({template}) {{", *own, f"{pad}  values ( \\",
            *[r + (", \\" if k < len(rows) - 1 else " \\") for k, r in enumerate(rows)], f"{pad}  );", f"{pad}}}"]


def header(name: str, corner, figures: list[Figures], generator: str, th: Thresholds) -> list[str]:
    grid = figures[0].grid
    voltages = {}
    for fig in figures:
        for p in fig.subject.powers:
            voltages[p] = corner.vdd
        for g in fig.subject.grounds:
            voltages[g] = 0.0
    slews, loads = _row(np.array(grid.slews) / NS), _row(np.array(grid.loads) / PF)
    lines = [
        f"/* {name}: generated by {generator} from ngspice runs on the netlists that",
        "   `signoff extract` writes; do not edit. */",
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";', '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";', '  voltage_unit : "1V";',
        *[f"  {kind}_threshold_pct_{edge} : {pct:g};" for kind, pct in
          (("input", 100 * th.delay), ("output", 100 * th.delay), ("slew_lower", 100 * th.slew_lower),
           ("slew_upper", 100 * th.slew_upper)) for edge in ("fall", "rise")],
        "  slew_derate_from_library : 1;",
        "  nom_process : 1;", f"  nom_temperature : {corner.temp:g};", f"  nom_voltage : {corner.vdd:g};",
        *[f"  voltage_map ({p}, {v:g});" for p, v in voltages.items()],
        f"  operating_conditions ({name}) {{", "    process : 1;", f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};", "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
        "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;", f'    index_1 ("{slews}");', f'    index_2 ("{loads}");', "  }",
        "  power_lut_template (passive_energy_template) {", "    variable_1 : input_transition_time;",
        f'    index_1 ("{slews}");', "  }",
    ]
    constrained = [f for f in figures if getattr(f, "setup", None)]
    if constrained:
        steps = _row(np.array(constrained[0].slews) / NS)
        lines += ["  lu_table_template (constraint_template) {", "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;", f'    index_1 ("{steps}");', f'    index_2 ("{steps}");',
                  "  }",
                  "  lu_table_template (pulse_template) {", "    variable_1 : related_pin_transition;",
                  f'    index_1 ("{steps}");', "  }"]
    return lines


def cell(fig: Figures, extra: Extra) -> list[str]:
    if getattr(fig, "setup", None):
        return latch_cell(fig, extra)
    s, grid = fig.subject, fig.grid
    leak = {w: p / PW for w, p in fig.leakage.items()}
    lines = [f"  cell ({s.name}) {{", f"    area : {extra.area:.4f};",
             *[f"    {k} : {v};" for k, v in extra.cell_attrs],
             f"    cell_leakage_power : {np.mean(list(leak.values())):.6g};"]
    for state in states(s.inputs):
        w = when(state)
        lines += ["    leakage_power () {", f"      value : {leak[w]:.6g};", f'      when : "{w}";', "    }"]
    lines += _pg_pins(fig, extra)
    for out in s.outputs:
        lines += [f"    pin ({out}) {{", "      direction : output;", f'      function : "{s.function[out]}";',
                  f"      related_power_pin : {extra.related_power};", f"      related_ground_pin : {extra.related_ground};",
                  f'      power_down_function : "!{extra.related_power} + {extra.related_ground}";',
                  f"      min_capacitance : {grid.loads[0] / PF:.6g};", f"      max_capacitance : {grid.loads[-1] / PF:.6g};",
                  *[f"      {k} : {v};" for k, v in extra.pin_attrs.get(out, ())]]
        for (related, o), timing in fig.timings.items():
            if o != out:
                continue
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {timing.sense};",
                      "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += _table(name, "delay_template", timing.worst(name), NS, "        ")
            lines.append("      }")
        for (related, o), timing in fig.timings.items():
            if o != out:
                continue
            lines += ["      internal_power () {", f'        related_pin : "{related}";',
                      f'        related_pg_pin : "{extra.related_power}";']
            for name in ("rise_power", "fall_power"):
                lines += _table(name, "energy_template", timing.worst(name), PJ, "        ")
            lines.append("      }")
        lines.append("    }")
    for pin in s.inputs:
        lines += [*_input_head(fig, extra, pin), *_passive(fig, extra, pin), "    }"]
    lines.append("  }")
    return lines


def _pg_pins(fig: Figures, extra: Extra) -> list[str]:
    lines = []
    for pg in (*fig.subject.powers, *fig.subject.grounds):
        lines += [f"    pg_pin ({pg}) {{", f"      voltage_name : {pg};", f"      pg_type : {extra.pg_types[pg]};",
                  *[f"      {k} : {v};" for k, v in extra.pg_attrs.get(pg, ())], "    }"]
    return lines


def _input_head(fig: Figures, extra: Extra, pin: str, clock: bool = False) -> list[str]:
    c = fig.capacitance(pin)
    return [f"    pin ({pin}) {{", *(["      clock : true;"] if clock else []), "      direction : input;",
            f"      related_power_pin : {extra.related_power};", f"      related_ground_pin : {extra.related_ground};",
            *[f"      {k} : {v};" for k, v in extra.pin_attrs.get(pin, ())],
            f"      max_transition : {fig.grid.slews[-1] / NS:.6g};",
            f"      capacitance : {c['both'] / PF:.6g};",
            f"      rise_capacitance : {c['rise'] / PF:.6g};",
            f"      rise_capacitance_range ({c['rise_range'][0] / PF:.6g}, {c['rise_range'][1] / PF:.6g});",
            f"      fall_capacitance : {c['fall'] / PF:.6g};",
            f"      fall_capacitance_range ({c['fall_range'][0] / PF:.6g}, {c['fall_range'][1] / PF:.6g});"]


def _passive(fig: Figures, extra: Extra, pin: str, index=()) -> list[str]:
    lines = []
    for (p, w), energy in fig.quiet.items():
        if p != pin:
            continue
        lines += ["      internal_power () {", f'        when : "{w}";', f'        related_pg_pin : "{extra.related_power}";']
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_power", "passive_energy_template", np.array(energy[edge]), PJ, "        ",
                            index[:1])
        lines.append("      }")
    return lines


def latch_cell(fig, extra: Extra) -> list[str]:
    """A latch: Q follows D while GATE is high, with setup and hold of D against GATE falling
    and the least GATE pulse."""
    s, grid, r = fig.subject, fig.grid, fig.roles
    index = (np.array(grid.slews) / NS, np.array(grid.loads) / PF)
    leak = {w: p / PW for w, p in fig.leakage.items()}
    lines = [f"  cell ({s.name}) {{", f"    area : {extra.area:.4f};",
             *[f"    {k} : {v};" for k, v in extra.cell_attrs],
             f"    cell_leakage_power : {np.mean(list(leak.values())):.6g};"]
    for w, value in leak.items():
        lines += ["    leakage_power () {", f"      value : {value:.6g};", f'      when : "{w}";', "    }"]
    lines += _pg_pins(fig, extra)
    lines += [f"    pin ({r.q}) {{", "      direction : output;", '      function : "IQ";',
              f"      related_power_pin : {extra.related_power};", f"      related_ground_pin : {extra.related_ground};",
              f'      power_down_function : "!{extra.related_power} + {extra.related_ground}";',
              f"      min_capacitance : {grid.loads[0] / PF:.6g};", f"      max_capacitance : {grid.loads[-1] / PF:.6g};",
              *[f"      {k} : {v};" for k, v in extra.pin_attrs.get(r.q, ())]]
    kinds = {r.d: ("positive_unate", "combinational"), r.gate: ("non_unate", "rising_edge")}
    for related in (r.d, r.gate):
        timing = fig.timings[(related, r.q)]
        sense, kind = kinds[related]
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_sense : {sense};",
                  f"        timing_type : {kind};"]
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            lines += _table(name, "delay_template", timing.worst(name), NS, "        ", index)
        lines.append("      }")
    for related in (r.d, r.gate):
        timing = fig.timings[(related, r.q)]
        lines += ["      internal_power () {", f'        related_pin : "{related}";',
                  f'        related_pg_pin : "{extra.related_power}";']
        for name in ("rise_power", "fall_power"):
            lines += _table(name, "energy_template", timing.worst(name), PJ, "        ", index)
        lines.append("      }")
    lines.append("    }")

    lines += _input_head(fig, extra, r.d)
    for kind in ("setup", "hold"):
        table = getattr(fig, kind)
        lines += ["      timing () {", f'        related_pin : "{r.gate}";', f"        timing_type : {kind}_falling;"]
        for edge in ("rise", "fall"):
            lines += _table(f"{edge}_constraint", "constraint_template", table[edge], NS, "        ")
        lines.append("      }")
    lines += _passive(fig, extra, r.d, index)
    lines.append("    }")

    lines += _input_head(fig, extra, r.gate, clock=True)
    lines += ["      timing () {", f'        related_pin : "{r.gate}";', "        timing_type : min_pulse_width;"]
    lines += _table("rise_constraint", "pulse_template", fig.pulse, NS, "        ")
    lines.append("      }")
    lines += _passive(fig, extra, r.gate, index)
    lines.append("    }")
    lines += ["    latch (IQ, IQN) {", f'      enable : "{r.gate}";', f'      data_in : "{r.d}";', "    }", "  }"]
    return lines


def library(name: str, corner, cells: list[tuple[Figures, Extra]], generator: str,
            th: Thresholds = Thresholds()) -> str:
    lines = header(name, corner, [f for f, _ in cells], generator, th)
    for fig, extra in cells:
        lines += cell(fig, extra)
    lines += ["}", ""]
    return "\n".join(lines)
