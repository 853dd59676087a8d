"""The block's checks, on the model odb_read.py writes of an OpenROAD database."""
from __future__ import annotations

import json
import shutil
import signal
import subprocess
from collections.abc import Iterable
from dataclasses import dataclass
from fnmatch import fnmatch
from pathlib import Path

from ..errors import BlstashError

SCRIPT = Path(__file__).with_name("odb_read.py")
TIMEOUT = 600

SWITCH = "bl_hdrsw_x2"
DOUBLE_ROW_SITE = "bl_site"
STRAP_LAYER = "Metal4"
STRIPE_LAYER = "Metal2"
SUPPLY_PINS = {"VDDR": "VDDR", "VDDV": "VDDV", "VSS": "VSS"}

# the pins that must stay driven while VDDV is off; the bl_rdff SAVE and RESTORE and
# bl_rdffr RESET_B pins join when those cells are built
ALWAYS_ON = {
    "bl_iso_and_x1": ("ISO",),
    "bl_hdrsw_x2": ("SLEEP",),
    "bl_rlat_r2_x1": ("GATE",),
}

Box = tuple[int, int, int, int]


@dataclass(frozen=True)
class Row:
    name: str
    site: str
    origin: tuple[int, int]
    orient: str


@dataclass(frozen=True)
class Port:
    name: str
    net: str | None
    direction: str


@dataclass(frozen=True)
class Pin:
    net: str | None
    direction: str
    use: str
    bbox: Box | None


@dataclass(frozen=True)
class Inst:
    name: str
    master: str
    master_type: str
    bbox: Box
    status: str
    pins: dict[str, Pin]


@dataclass(frozen=True)
class Net:
    name: str
    use: str
    wire_um: float


@dataclass(frozen=True)
class Shape:
    net: str
    layer: str | None
    bbox: Box
    via: bool
    bottom: str | None
    top: str | None


@dataclass(frozen=True)
class Model:
    dbu: int
    die: Box
    core: Box
    rows: tuple[Row, ...]
    ports: tuple[Port, ...]
    insts: tuple[Inst, ...]
    nets: tuple[Net, ...]
    special: tuple[Shape, ...]

    def um(self, box: Box) -> str:
        x0, y0, x1, y1 = (v / self.dbu for v in box)
        return f"({x0:g}, {y0:g}) to ({x1:g}, {y1:g}) um"

    def um2(self, box: Box) -> float:
        return (box[2] - box[0]) * (box[3] - box[1]) / self.dbu**2


@dataclass(frozen=True)
class Result:
    check: str
    figure: int
    label: str
    problems: tuple[str, ...]
    total: int | None = None

    @property
    def passed(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        count = f"{self.figure}" if self.total is None else f"{self.figure} of {self.total}"
        return f"{self.check}: {'pass' if self.passed else 'FAIL'}, {count} {self.label}"


@dataclass(frozen=True)
class Figure:
    name: str
    value: int | float
    unit: str

    def line(self) -> str:
        value = f"{self.value:.2f}" if isinstance(self.value, float) else f"{self.value}"
        return f"{self.name} {value} {self.unit}"


def read(db: Path, workdir: Path) -> Model:
    openroad = shutil.which("openroad")
    if openroad is None:
        raise BlstashError(f"{db}: openroad is not on PATH, so the database cannot be read")
    workdir.mkdir(parents=True, exist_ok=True)
    out = workdir / f"{db.stem}.json"

    # a model left from an earlier run must never stand in for this one
    out.unlink(missing_ok=True)

    # odb aborts on a garbled file, so run in the work folder where any core dump is harmless
    command = [openroad, "-python", "-no_splash", "-exit", str(SCRIPT), str(db.absolute()), str(out.absolute())]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT, cwd=workdir)
    except subprocess.TimeoutExpired:
        raise BlstashError(f"{db}: openroad did not finish reading it in {TIMEOUT} s") from None
    except OSError as error:
        raise BlstashError(f"{db}: openroad did not start: {error}") from None
    if run.returncode != 0:
        how = f"exit {run.returncode}"
        if run.returncode < 0:
            how = f"killed by {signal.Signals(-run.returncode).name}"
        raise BlstashError(f"{db}: openroad could not read it ({how}): {_reason(run)}")

    try:
        data = json.loads(out.read_text())
    except FileNotFoundError:
        raise BlstashError(f"{db}: openroad exited without writing {out}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BlstashError(f"{out}: not a readable JSON model: {error}") from None
    return parse(data, str(out))


def _reason(run: subprocess.CompletedProcess) -> str:
    lines = [line.strip() for line in (run.stderr + "\n" + run.stdout).splitlines() if line.strip()]
    picked = [line for line in lines
              if line.startswith(("odb_read:", "what():", "[ERROR")) or "Error" in line]
    if picked:
        return " ".join(picked)
    return lines[-1] if lines else "no message"


def parse(data: dict, source: str) -> Model:
    try:
        dbu = _integer(data["dbu"])
        if dbu <= 0:
            raise ValueError(f"dbu {dbu}")
        return Model(
            dbu=dbu,
            die=_box(data["die"]),
            core=_box(data["core"]),
            rows=tuple(Row(_text(r["name"]), _text(r["site"]), _pair(r["origin"]), _text(r["orient"]))
                       for r in data["rows"]),
            ports=tuple(Port(_text(p["name"]), _name(p["net"]), _text(p["direction"])) for p in data["ports"]),
            insts=tuple(Inst(
                name=_text(i["name"]),
                master=_text(i["master"]),
                master_type=_text(i["class"]),
                bbox=_box(i["bbox"]),
                status=_text(i["status"]),
                pins={_text(name): Pin(_name(p["net"]), _text(p["direction"]), _text(p["use"]),
                                       None if p["bbox"] is None else _box(p["bbox"]))
                      for name, p in i["pins"].items()},
            ) for i in data["insts"]),
            nets=tuple(Net(_text(n["name"]), _text(n["use"]), _number(n["wire_um"])) for n in data["nets"]),
            special=tuple(Shape(
                net=_text(s["net"]),
                layer=_name(s["layer"]),
                bbox=_box(s["bbox"]),
                via=_flag(s["via"]),
                bottom=_name(s["bottom"]),
                top=_name(s["top"]),
            ) for s in data["special"]),
        )
    except KeyError as error:
        raise BlstashError(f"{source}: the model lacks {error}") from None
    except (TypeError, ValueError, AttributeError) as error:
        raise BlstashError(f"{source}: not a block model: {error}") from None


def _integer(value) -> int:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{value!r} is not an integer")
    return value


def _number(value) -> float:
    if isinstance(value, bool) or not isinstance(value, int | float):
        raise ValueError(f"{value!r} is not a number")
    return float(value)


def _text(value) -> str:
    if not isinstance(value, str):
        raise ValueError(f"{value!r} is not a string")
    return value


def _name(value) -> str | None:
    return None if value is None else _text(value)


def _flag(value) -> bool:
    if not isinstance(value, bool):
        raise ValueError(f"{value!r} is not true or false")
    return value


def _box(value) -> Box:
    x0, y0, x1, y1 = (_integer(v) for v in value)
    return x0, y0, x1, y1


def _pair(value) -> tuple[int, int]:
    x, y = (_integer(v) for v in value)
    return x, y


def inside(inner: Box, outer: Box) -> bool:
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def overlap(a: Box, b: Box) -> bool:
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def vddr_cell(inst: Inst) -> bool:
    pin = inst.pins.get("VDDR")
    return pin is not None and pin.net == "VDDR"


def switches(model: Model, switch_master: str = SWITCH) -> Result:
    straps = [s for s in model.special if s.net == "VDDR" and not s.via and s.layer == STRAP_LAYER]
    rows = [r for r in model.rows if r.site == DOUBLE_ROW_SITE]
    found = [i for i in model.insts if i.master == switch_master]

    problems = []
    if not straps:
        problems.append(f"net VDDR has no {STRAP_LAYER} strap")
    if not rows:
        problems.append(f"no row of site {DOUBLE_ROW_SITE}")
    expected = len(straps) * len(rows)
    if len(found) != expected:
        problems.append(f"{len(found)} {switch_master} instances, expected {expected}: "
                        f"{len(straps)} {STRAP_LAYER} VDDR straps x {len(rows)} {DOUBLE_ROW_SITE} rows")
    for inst in found:
        if not inside(inst.bbox, model.core):
            problems.append(f"{inst.name} ({inst.master}) at {model.um(inst.bbox)} "
                            f"is not inside the core {model.um(model.core)}")
    return Result("switches", len(found), f"{switch_master} instances", tuple(problems))


def supplies(model: Model, masters: Iterable[str] | None = None) -> Result:
    masters = None if masters is None else set(masters)
    cells = [i for i in model.insts if "VDDR" in i.pins and (masters is None or i.master in masters)]
    vias = [s for s in model.special if s.via and s.bottom == STRIPE_LAYER]

    problems = []
    if not cells:
        which = "" if masters is None else f" among {', '.join(sorted(masters))}"
        problems.append(f"no instance with a VDDR pin{which}")
    reached = 0
    for inst in cells:
        where = f"{inst.name} ({inst.master})"
        for pin_name, net in SUPPLY_PINS.items():
            pin = inst.pins.get(pin_name)
            if pin is None:
                problems.append(f"{where}: no pin {pin_name}")
            elif pin.net != net:
                problems.append(f"{where}: pin {pin_name} is on net {pin.net or '(none)'}, not {net}")

        stripe = inst.pins["VDDR"].bbox
        if stripe is None:
            problems.append(f"{where}: pin VDDR has no placed shape")
            continue
        landed = [v for v in vias if overlap(v.bbox, stripe)]
        for via in landed:
            if via.net != "VDDR":
                problems.append(f"{where}: a via of net {via.net} at {model.um(via.bbox)} "
                                f"lands on its VDDR stripe at {model.um(stripe)}")
        if not any(v.net == "VDDR" for v in landed):
            problems.append(f"{where}: pin VDDR at {model.um(stripe)} is not reached by a VDDR via "
                            f"from {STRIPE_LAYER}")
        elif inst.pins["VDDR"].net == "VDDR":
            reached += 1
    return Result("supplies", reached, "VDDR pins reached", tuple(problems), total=len(cells))


def always_on(model: Model, port_patterns: Iterable[str] = (),
              always_on_pins: dict[str, tuple[str, ...]] | None = None) -> Result:
    if always_on_pins is None:
        always_on_pins = ALWAYS_ON
    problems = []

    # connections by net
    ports: dict[str, list[Port]] = {}
    pins: dict[str, list[tuple[Inst, str, Pin]]] = {}
    for port in model.ports:
        if port.net is not None:
            ports.setdefault(port.net, []).append(port)
    for inst in model.insts:
        for name, pin in inst.pins.items():
            if pin.net is not None:
                pins.setdefault(pin.net, []).append((inst, name, pin))

    # always-on nets
    nets = set()
    for inst in model.insts:
        for name in always_on_pins.get(inst.master, ()):
            pin = inst.pins.get(name)
            if pin is None:
                problems.append(f"{inst.name} ({inst.master}): no pin {name}")
            elif pin.net is None:
                problems.append(f"{inst.name}/{name} ({inst.master}): always-on pin on no net")
            else:
                nets.add(pin.net)
    for pattern in port_patterns:
        matched = [p for p in model.ports if fnmatch(p.name, pattern)]
        if not matched:
            problems.append(f"no port matches the always-on pattern {pattern!r}")
        for port in matched:
            if port.net is None:
                problems.append(f"port {port.name}: on no net")
            else:
                nets.add(port.net)

    # drivers
    for net in sorted(nets):
        good, bad, sinks = [], [], []
        for port in ports.get(net, []):
            if port.direction == "INPUT":
                good.append(f"port {port.name}")
            elif port.direction == "INOUT":
                bad.append(f"port {port.name} (INOUT)")
            else:
                sinks.append(f"port {port.name}")
        for inst, name, pin in pins.get(net, []):
            label = f"{inst.name}/{name} ({inst.master})"
            if pin.direction not in ("OUTPUT", "INOUT"):
                sinks.append(label)
            elif vddr_cell(inst):
                good.append(label)
            else:
                bad.append(label)
        sunk = ", ".join(sinks) or "none"
        if bad:
            problems.append(f"net {net}: driven by {', '.join(bad)}, which is not on VDDR; sinks: {sunk}")
        elif not good:
            problems.append(f"net {net}: no driver; sinks: {sunk}")
    return Result("always_on", len(nets), "always-on nets checked", tuple(problems))


def block_figures(model: Model, switch_master: str = SWITCH) -> list[Figure]:
    core = model.um2(model.core)
    if core <= 0:
        raise BlstashError(f"core {model.um(model.core)} has no area")
    cells = sum(model.um2(i.bbox) for i in model.insts if i.master_type != "CORE_SPACER")
    wire = sum(n.wire_um for n in model.nets if n.use in ("SIGNAL", "CLOCK"))
    return [
        Figure("die_area", model.um2(model.die), "um2"),
        Figure("core_area", core, "um2"),
        Figure("instance_area", cells, "um2"),
        Figure("utilisation", 100 * cells / core, "%"),
        Figure("bl_cells", sum(i.master.startswith("bl_") for i in model.insts), "cells"),
        Figure("signal_wire", wire, "um"),
    ]


def result_figures(results: Iterable[Result]) -> list[Figure]:
    figures = []
    for result in results:
        if result.check == "switches":
            figures.append(Figure("switches", result.figure, "cells"))
        elif result.check == "supplies":
            figures.append(Figure("vddr_pins", result.total, "pins"))
            figures.append(Figure("vddr_pins_reached", result.figure, "pins"))
        elif result.check == "always_on":
            figures.append(Figure("always_on_nets", result.figure, "nets"))
    return figures


# The flow's own figures for the same database: OpenROAD's report_design_area and metrics
# in the final report, the detailed router's wire length. The router counts its own
# segments, so its wire length is compared more loosely.
FLOW_METRICS = {
    "core_area": ("6_report.json", "finish__design__core__area", 1.0, 0.01),
    "instance_area": ("6_report.json", "finish__design__instance__area", 1.0, 0.01),
    "utilisation": ("6_report.json", "finish__design__instance__utilization", 100.0, 0.01),
    "signal_wire": ("5_2_route.json", "detailedroute__route__wirelength", 1.0, 0.05),
}


def against_flow(figures: Iterable[Figure], logs: Path) -> Result:
    ours = {f.name: f for f in figures}
    loaded: dict[str, dict] = {}
    problems = []
    for name, (file, key, scale, tolerance) in FLOW_METRICS.items():
        if file not in loaded:
            path = logs / file
            try:
                loaded[file] = json.loads(path.read_text())
            except FileNotFoundError:
                raise BlstashError(f"{path}: the flow's metrics are missing") from None
            except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
                raise BlstashError(f"{path}: not readable metrics: {error}") from None
        if key not in loaded[file]:
            raise BlstashError(f"{logs / file}: no {key}")
        try:
            flow = _number(loaded[file][key]) * scale
        except ValueError as error:
            raise BlstashError(f"{logs / file}: {key}: {error}") from None
        if name not in ours:
            raise BlstashError(f"no figure {name} to compare with the flow's {key}")
        mine = float(ours[name].value)
        if abs(mine - flow) > tolerance * abs(flow):
            problems.append(f"{name}: {mine:.2f} {ours[name].unit} here, {flow:.2f} in the flow's {key} "
                            f"({file}), more than {tolerance:.0%} apart")
    return Result("against_flow", len(FLOW_METRICS) - len(problems), "figures agree with the flow's own",
                  tuple(problems), total=len(FLOW_METRICS))
