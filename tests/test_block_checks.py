from __future__ import annotations

import copy
import json
import os
import re
from pathlib import Path

import pytest

from blstash.block import checks
from blstash.cli import main
from blstash.errors import BlstashError

LEF = Path(__file__).parents[1] / "lef"
DBU = 1000


def _block(kind: str, name: str) -> str:
    text = (LEF / f"{name}.lef").read_text()
    found = re.search(rf"^\s*{kind} {name}\b(.*?)^\s*END {name}\b", text, re.S | re.M)
    assert found, f"{name}.lef: no {kind} {name}"
    return found[1]


def _size(kind: str, name: str) -> tuple[int, int]:
    w, h = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", _block(kind, name), re.M).groups()
    return round(float(w) * DBU), round(float(h) * DBU)


def _pins(master: str) -> dict[str, dict]:
    """Each pin's direction, use and the bounding box of its rectangles, from the committed LEF."""
    pins = {}
    for name, body in re.findall(r"^\s*PIN (\S+)(.*?)^\s*END \1\b", _block("MACRO", master), re.S | re.M):
        rects = [[round(float(v) * DBU) for v in r]
                 for r in re.findall(r"RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;", body)]
        pins[name] = {
            "direction": re.search(r"DIRECTION\s+(\w+)", body)[1],
            "use": re.search(r"USE\s+(\w+)", body)[1],
            "box": [min(r[0] for r in rects), min(r[1] for r in rects),
                    max(r[2] for r in rects), max(r[3] for r in rects)],
        }
    return pins


SITE_W, ROW_H = _size("SITE", "bl_site")
SWITCH_W = _size("MACRO", "bl_hdrsw_x2")[0]
ISO_W = _size("MACRO", "bl_iso_and_x1")[0]
CORE = [20 * SITE_W, ROW_H, 80 * SITE_W, 3 * ROW_H]
STRAP_X = CORE[0] + 10 * SITE_W


def _inst(name: str, master: str, x: int, y: int, nets: dict[str, str | None], width=None, pins=None) -> dict:
    if master.startswith("bl_"):
        width = _size("MACRO", master)[0]
        pins = _pins(master)
    return {
        "name": name, "master": master, "class": "CORE", "status": "PLACED",
        "bbox": [x, y, x + width, y + ROW_H // 2 if pins is None else y + ROW_H],
        "pins": {pin: {"net": nets.get(pin), "direction": shape["direction"], "use": shape["use"],
                       "bbox": [x + shape["box"][0], y + shape["box"][1], x + shape["box"][2], y + shape["box"][3]]}
                 for pin, shape in (pins or {}).items()},
    }


def _buffer(name: str, x: int, y: int, a: str | None, out: str | None) -> dict:
    inst = _inst(name, "sg13g2_buf_1", x, y, {}, width=4 * SITE_W)
    inst["pins"] = {
        "A": {"net": a, "direction": "INPUT", "use": "SIGNAL", "bbox": None},
        "X": {"net": out, "direction": "OUTPUT", "use": "SIGNAL", "bbox": None},
        "VDD": {"net": "VDDV", "direction": "INOUT", "use": "POWER", "bbox": None},
        "VSS": {"net": "VSS", "direction": "INOUT", "use": "GROUND", "bbox": None},
    }
    return inst


def _via(inst: dict, net: str = "VDDR", dx: int = 0, bottom: str = "Metal2") -> dict:
    x0, _, x1, _ = inst["pins"]["VDDR"]["bbox"]
    y = inst["bbox"][1] + ROW_H // 4
    return {"net": net, "layer": None, "bbox": [x0 + dx, y, x1 + dx, y + x1 - x0], "via": True,
            "bottom": bottom, "top": f"Metal{int(bottom[-1]) + 1}"}


def _data() -> dict:
    """Two double rows under one Metal4 VDDR strap: a switch on each, daisy-chained, and an iso cell."""
    supplies = {"VDDR": "VDDR", "VDDV": "VDDV", "VSS": "VSS"}
    first = _inst("sw0", "bl_hdrsw_x2", STRAP_X, CORE[1], {**supplies, "SLEEP": "SLEEP", "SLEEP_ACK": "ack0"})
    second = _inst("sw1", "bl_hdrsw_x2", STRAP_X, CORE[1] + ROW_H, {**supplies, "SLEEP": "ack0"})
    iso = _inst("iso0", "bl_iso_and_x1", CORE[0] + 40 * SITE_W, CORE[1], {**supplies, "A": "a", "ISO": "ISO", "Y": "y"})
    fill = _inst("fill0", "sg13g2_fill_2", CORE[0] + 50 * SITE_W, CORE[1], {}, width=2 * SITE_W)
    fill["class"] = "CORE_SPACER"
    return {
        "dbu": DBU,
        "die": [CORE[0] - 10 * SITE_W, 0, CORE[2] + 10 * SITE_W, CORE[3] + ROW_H],
        "core": list(CORE),
        "rows": [{"name": f"ROW_{k}", "site": "bl_site", "origin": [CORE[0], CORE[1] + k * ROW_H], "orient": "R0"}
                 for k in range(2)]
        + [{"name": "ROW_KIT", "site": "CoreSite", "origin": [CORE[0], CORE[1]], "orient": "R0"}],
        "ports": [{"name": n, "net": n, "direction": "INPUT"} for n in ("SLEEP", "ISO", "a")]
        + [{"name": "y", "net": "y", "direction": "OUTPUT"},
           {"name": "VDDR", "net": "VDDR", "direction": "INOUT"}],
        "insts": [first, second, iso, fill],
        "nets": [{"name": "VDDR", "use": "POWER", "wire_um": 0}, {"name": "VDDV", "use": "POWER", "wire_um": 0},
                 {"name": "VSS", "use": "GROUND", "wire_um": 0}, {"name": "SLEEP", "use": "SIGNAL", "wire_um": 10.5},
                 {"name": "ack0", "use": "SIGNAL", "wire_um": 7.5}, {"name": "ISO", "use": "SIGNAL", "wire_um": 2},
                 {"name": "a", "use": "SIGNAL", "wire_um": 0}, {"name": "y", "use": "CLOCK", "wire_um": 4}],
        "special": [
            {"net": "VDDR", "layer": "Metal4", "bbox": [STRAP_X, CORE[1], STRAP_X + 4 * SITE_W, CORE[3]],
             "via": False, "bottom": None, "top": None},
            {"net": "VSS", "layer": "Metal4", "bbox": [STRAP_X + 8 * SITE_W, CORE[1], STRAP_X + 12 * SITE_W, CORE[3]],
             "via": False, "bottom": None, "top": None},
            {"net": "VDDR", "layer": "Metal3", "bbox": [CORE[0], CORE[1], CORE[2], CORE[1] + SITE_W],
             "via": False, "bottom": None, "top": None},
            _via(first), _via(second), _via(iso),
        ],
    }


def _model(data: dict | None = None) -> checks.Model:
    return checks.parse(_data() if data is None else data, "hand-made")


def _find(data: dict, name: str) -> dict:
    return next(i for i in data["insts"] if i["name"] == name)


def _drop_via(data: dict, name: str) -> None:
    stripe = _find(data, name)["pins"]["VDDR"]["bbox"]
    data["special"] = [s for s in data["special"]
                       if not (s["via"] and checks.overlap(tuple(s["bbox"]), tuple(stripe)))]


def _problems(result: checks.Result) -> str:
    assert not result.passed
    return "\n".join(result.problems)


# switches

def test_one_switch_a_strap_and_double_row_passes():
    result = checks.switches(_model())
    assert result.passed and result.figure == 2
    assert result.summary() == "switches: pass, 2 bl_hdrsw_x2 instances"


def test_one_switch_fewer_fails():
    data = _data()
    data["insts"].remove(_find(data, "sw1"))
    assert "1 bl_hdrsw_x2 instances, expected 2" in _problems(checks.switches(_model(data)))


def test_one_switch_more_fails():
    data = _data()
    extra = copy.deepcopy(_find(data, "sw1"))
    extra["name"] = "sw2"
    data["insts"].append(extra)
    assert "3 bl_hdrsw_x2 instances, expected 2" in _problems(checks.switches(_model(data)))


def test_no_strap_or_no_double_row_fails():
    data = _data()
    data["special"] = [s for s in data["special"] if s["layer"] != "Metal4" or s["net"] != "VDDR"]
    assert "net VDDR has no Metal4 strap" in _problems(checks.switches(_model(data)))
    data = _data()
    data["rows"] = [r for r in data["rows"] if r["site"] != "bl_site"]
    assert "no row of site bl_site" in _problems(checks.switches(_model(data)))


def _moved_switch(x: int) -> checks.Result:
    data = _data()
    box = _find(data, "sw0")["bbox"]
    box[0], box[2] = x, x + SWITCH_W
    return checks.switches(_model(data))


def test_switch_a_site_left_of_the_core_fails():
    problems = _problems(_moved_switch(CORE[0] - SITE_W))
    assert "sw0 (bl_hdrsw_x2)" in problems and "is not inside the core" in problems


def test_switch_on_the_core_edge_passes():
    assert _moved_switch(CORE[0]).passed
    assert _moved_switch(CORE[2] - SWITCH_W).passed
    assert not _moved_switch(CORE[2] - SWITCH_W + 1).passed


# supplies

def test_every_vddr_pin_reached_passes():
    result = checks.supplies(_model())
    assert result.passed and (result.figure, result.total) == (3, 3)
    assert result.summary() == "supplies: pass, 3 of 3 VDDR pins reached"


def test_cell_not_reached_fails():
    data = _data()
    _drop_via(data, "iso0")
    result = checks.supplies(_model(data))
    assert (result.figure, result.total) == (2, 3)
    assert "iso0 (bl_iso_and_x1): pin VDDR at" in _problems(result)


def test_switches_only_ignore_other_cells():
    data = _data()
    _drop_via(data, "iso0")
    result = checks.supplies(_model(data), ["bl_hdrsw_x2"])
    assert result.passed and (result.figure, result.total) == (2, 2)


def test_pin_on_another_net_fails():
    for pin, net in (("VDDR", "VDDV"), ("VDDV", "VDDR"), ("VSS", None)):
        data = _data()
        _find(data, "iso0")["pins"][pin]["net"] = net
        problems = _problems(checks.supplies(_model(data)))
        assert f"iso0 (bl_iso_and_x1): pin {pin} is on net {net or '(none)'}, not {pin}" in problems


def test_via_of_another_net_fails():
    data = _data()
    data["special"][-1]["net"] = "VSS"
    problems = _problems(checks.supplies(_model(data)))
    assert "iso0 (bl_iso_and_x1): a via of net VSS" in problems
    assert "is not reached by a VDDR via" in problems


def test_via_beside_the_stripe_fails():
    data = _data()
    x0, _, x1, _ = _find(data, "iso0")["pins"]["VDDR"]["bbox"]
    data["special"][-1] = _via(_find(data, "iso0"), dx=2 * (x1 - x0))
    assert "iso0 (bl_iso_and_x1): pin VDDR" in _problems(checks.supplies(_model(data)))


def test_via_touching_the_stripe_edge_fails():
    data = _data()
    x0, _, x1, _ = _find(data, "iso0")["pins"]["VDDR"]["bbox"]
    data["special"][-1] = _via(_find(data, "iso0"), dx=x1 - x0)
    assert "iso0 (bl_iso_and_x1): pin VDDR" in _problems(checks.supplies(_model(data)))
    data["special"][-1] = _via(_find(data, "iso0"), dx=x1 - x0 - 1)
    assert checks.supplies(_model(data)).passed


def test_via_from_metal3_does_not_reach_the_stripe():
    data = _data()
    data["special"][-1] = _via(_find(data, "iso0"), bottom="Metal3")
    assert "iso0 (bl_iso_and_x1): pin VDDR" in _problems(checks.supplies(_model(data)))


def test_no_vddr_cell_fails():
    data = _data()
    data["insts"] = [i for i in data["insts"] if not i["master"].startswith("bl_")]
    result = checks.supplies(_model(data))
    assert "no instance with a VDDR pin" in _problems(result)
    assert (result.figure, result.total) == (0, 0)


# always-on nets

def test_always_on_table_names_input_pins_of_the_committed_cells():
    for master, pins in checks.ALWAYS_ON.items():
        if (LEF / f"{master}.lef").exists():
            assert all(_pins(master)[pin]["direction"] == "INPUT" for pin in pins), master
    assert checks.ALWAYS_ON["bl_iso_and_x1"] == ("ISO",)
    assert checks.ALWAYS_ON["bl_hdrsw_x2"] == ("SLEEP",)
    assert checks.ALWAYS_ON["bl_rlat_r2_x1"] == ("GATE",)


def test_nets_driven_by_ports_and_a_switch_pass():
    result = checks.always_on(_model())
    assert result.passed and result.figure == 3      # SLEEP, ack0 and ISO
    result = checks.always_on(_model(), ["y", "S*"])
    assert result.passed and result.figure == 4


def test_net_driven_by_a_kit_buffer_fails():
    data = _data()
    _find(data, "iso0")["pins"]["ISO"]["net"] = "iso_buffered"
    data["insts"].append(_buffer("buf0", CORE[0], CORE[1], "ISO", "iso_buffered"))
    problems = _problems(checks.always_on(_model(data)))
    assert "net iso_buffered: driven by buf0/X (sg13g2_buf_1), which is not on VDDR; " \
           "sinks: iso0/ISO (bl_iso_and_x1)" in problems


def test_net_with_no_driver_fails():
    data = _data()
    data["ports"] = [p for p in data["ports"] if p["name"] != "ISO"]
    assert "net ISO: no driver; sinks: iso0/ISO (bl_iso_and_x1)" in _problems(checks.always_on(_model(data)))


def test_output_port_through_a_kit_buffer_fails():
    data = _data()
    _find(data, "iso0")["pins"]["Y"]["net"] = "y_iso"
    data["insts"].append(_buffer("buf0", CORE[0], CORE[1], "y_iso", "y"))
    assert checks.always_on(_model(data)).passed
    problems = _problems(checks.always_on(_model(data), ["y"]))
    assert "net y: driven by buf0/X (sg13g2_buf_1), which is not on VDDR; sinks: port y" in problems


def test_driver_whose_vddr_pin_is_off_vddr_fails():
    data = _data()
    _find(data, "sw0")["pins"]["VDDR"]["net"] = "VDDV"
    assert "net ack0: driven by sw0/SLEEP_ACK (bl_hdrsw_x2)" in _problems(checks.always_on(_model(data)))


def _with_latch(gate: str | None) -> dict:
    """The two double rows with a bl_rlat_r2_x1 on the second, its GATE on net gate and a SAVE port."""
    data = _data()
    latch = _inst("lat0", "bl_rlat_r2_x1", CORE[0], CORE[1] + ROW_H,
                  {"VDDR": "VDDR", "VDDV": "VDDV", "VSS": "VSS", "D": "a", "GATE": gate, "Q": "q"})
    data["insts"].append(latch)
    data["special"].append(_via(latch))
    data["ports"].append({"name": "SAVE", "net": "SAVE", "direction": "INPUT"})
    data["nets"] += [{"name": "SAVE", "use": "SIGNAL", "wire_um": 3}, {"name": "q", "use": "SIGNAL", "wire_um": 1}]
    return data


def test_latch_gate_straight_from_its_port_passes():
    data = _with_latch("SAVE")
    assert checks.supplies(_model(data)).passed
    result = checks.always_on(_model(data))
    assert result.passed and result.figure == 4      # SLEEP, ack0, ISO and SAVE


def test_latch_gate_through_a_vddv_buffer_fails():
    data = _with_latch("save_buffered")
    data["insts"].append(_buffer("buf0", CORE[0], CORE[1], "SAVE", "save_buffered"))
    problems = _problems(checks.always_on(_model(data), ["SAVE"]))
    assert "net save_buffered: driven by buf0/X (sg13g2_buf_1), which is not on VDDR; " \
           "sinks: lat0/GATE (bl_rlat_r2_x1)" in problems
    assert "net SAVE:" not in problems


def test_latch_gate_from_a_vddr_cell_passes():
    data = _with_latch("y")
    assert checks.always_on(_model(data)).passed


def test_latch_gate_without_a_driver_fails():
    data = _with_latch("SAVE")
    data["ports"] = [p for p in data["ports"] if p["name"] != "SAVE"]
    assert "net SAVE: no driver; sinks: lat0/GATE (bl_rlat_r2_x1)" in _problems(checks.always_on(_model(data)))
    data = _with_latch(None)
    assert "lat0/GATE (bl_rlat_r2_x1): always-on pin on no net" in _problems(checks.always_on(_model(data)))


def test_latch_without_a_gate_pin_fails():
    data = _with_latch("SAVE")
    del _find(data, "lat0")["pins"]["GATE"]
    assert "lat0 (bl_rlat_r2_x1): no pin GATE" in _problems(checks.always_on(_model(data)))


def test_always_on_pin_with_no_net_fails():
    data = _data()
    _find(data, "iso0")["pins"]["ISO"]["net"] = None
    assert "iso0/ISO (bl_iso_and_x1): always-on pin on no net" in _problems(checks.always_on(_model(data)))


def test_pattern_matching_no_port_fails():
    assert "no port matches the always-on pattern 'count*'" in \
        _problems(checks.always_on(_model(), ["count*"]))


# figures

def test_figures_leave_out_spacers():
    model = _model()
    figures = {f.name: f for f in checks.block_figures(model)}
    core = (CORE[2] - CORE[0]) * (CORE[3] - CORE[1]) / DBU**2
    cells = sum(model.um2(i.bbox) for i in model.insts if i.master != "sg13g2_fill_2")
    assert figures["core_area"].value == pytest.approx(core)
    assert figures["instance_area"].value == pytest.approx(cells)
    assert figures["utilisation"].value == pytest.approx(100 * cells / core)
    assert figures["bl_cells"].value == 3
    assert figures["signal_wire"].value == pytest.approx(10.5 + 7.5 + 2 + 4)
    assert figures["signal_wire"].line() == "signal_wire 24.00 um"


def test_result_figures():
    model = _model()
    results = [checks.switches(model), checks.supplies(model), checks.always_on(model)]
    assert [f.line() for f in checks.result_figures(results)] == [
        "switches 2 cells", "vddr_pins 3 pins", "vddr_pins_reached 3 pins", "always_on_nets 3 nets"]


# the model file

def test_model_with_a_missing_key_or_wrong_type_is_an_error():
    data = _data()
    del data["special"][0]["bottom"]
    with pytest.raises(BlstashError, match="hand-made: the model lacks 'bottom'"):
        _model(data)
    data = _data()
    data["core"] = [0, 0, 1.5, 2]
    with pytest.raises(BlstashError, match="hand-made: not a block model"):
        _model(data)
    with pytest.raises(BlstashError, match="not a block model"):
        checks.parse([], "hand-made")


def _fake_openroad(folder: Path, body: str, monkeypatch) -> None:
    """An openroad ahead of the real one on PATH, running body with the model's path as $6."""
    folder.mkdir(exist_ok=True)
    tool = folder / "openroad"
    tool.write_text(f"#!/bin/sh\n{body}\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def test_read_without_openroad_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BlstashError, match="openroad is not on PATH"):
        checks.read(tmp_path / "x.odb", tmp_path / "work")


@pytest.mark.parametrize("body, message", [
    ('echo "odb_read: x.odb: no such database" >&2; exit 1', "exit 1.*odb_read: x.odb: no such database"),
    ("exit 0", "openroad exited without writing"),
    ('echo "{" > "$6"', "not a readable JSON model"),
    ('echo "{}" > "$6"', "the model lacks 'dbu'"),
])
def test_read_failures_are_errors(tmp_path, monkeypatch, body, message):
    _fake_openroad(tmp_path / "bin", body, monkeypatch)
    work = tmp_path / "work"
    work.mkdir()
    # a model from an earlier run must not be read in place of a new one
    (work / "x.json").write_text(json.dumps(_data()))
    with pytest.raises(BlstashError, match=message):
        checks.read(tmp_path / "x.odb", work)


def test_read_hands_over_the_database_and_model_paths(tmp_path, monkeypatch):
    model = tmp_path / "model.json"
    model.write_text(json.dumps(_data()))
    _fake_openroad(tmp_path / "bin", f'echo "$@" > {tmp_path}/args; cp {model} "$6"', monkeypatch)
    assert checks.read(tmp_path / "x.odb", tmp_path / "work") == _model()
    args = (tmp_path / "args").read_text().split()
    assert args == ["-python", "-no_splash", "-exit", str(checks.SCRIPT), str(tmp_path / "x.odb"),
                    str(tmp_path / "work" / "x.json")]


# the command line

def _cli(tmp_path, monkeypatch, data: dict, *args: str) -> int:
    model = tmp_path / "model.json"
    model.write_text(json.dumps(data))
    _fake_openroad(tmp_path / "bin", f'cp {model} "$6"', monkeypatch)
    return main(["block-check", str(tmp_path / "x.odb"), *args])


def test_cli_final_passes_and_writes_the_report(tmp_path, monkeypatch, capsys):
    report = tmp_path / "figures.txt"
    assert _cli(tmp_path, monkeypatch, _data(), "--stage", "final", "--always-on", "y", "--report", str(report)) == 0
    out = capsys.readouterr().out
    assert "always_on: pass, 4 always-on nets checked" in out and "bl_cells 3 cells" in out
    lines = report.read_text().splitlines()
    assert lines[0] == f"written by `blstash block-check --stage final` from {tmp_path / 'x.odb'}; every check passed"
    assert [line.split()[0] for line in lines[1:]] == [
        "die_area", "core_area", "instance_area", "utilisation", "bl_cells", "signal_wire",
        "switches", "vddr_pins", "vddr_pins_reached", "always_on_nets"]
    assert all(len(line.split()) == 3 for line in lines[1:])


def test_cli_pdn_checks_switches_only(tmp_path, monkeypatch, capsys):
    data = _data()
    _drop_via(data, "iso0")
    assert _cli(tmp_path, monkeypatch, data, "--stage", "pdn", "--always-on", "nothing*") == 0
    out = capsys.readouterr().out
    assert out.splitlines() == ["switches: pass, 2 bl_hdrsw_x2 instances", "supplies: pass, 2 of 2 VDDR pins reached"]


def test_cli_failed_check_exits_1_and_prints_the_problem(tmp_path, monkeypatch, capsys):
    data = _data()
    _drop_via(data, "iso0")
    report = tmp_path / "figures.txt"
    assert _cli(tmp_path, monkeypatch, data, "--stage", "final", "--report", str(report)) == 1
    assert "  iso0 (bl_iso_and_x1): pin VDDR at" in capsys.readouterr().out
    assert report.read_text().splitlines()[0].endswith("; checks failed: supplies")


def test_cli_bad_input_exits_2(tmp_path, monkeypatch, capsys):
    assert _cli(tmp_path, monkeypatch, {}, "--stage", "final") == 2
    assert "the model lacks 'dbu'" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stopped:
        _cli(tmp_path, monkeypatch, _data(), "--stage", "route")
    assert stopped.value.code == 2
    assert "invalid choice: 'route'" in capsys.readouterr().err
    assert _cli(tmp_path, monkeypatch, _data(), "--stage", "pdn", "--metrics", str(tmp_path)) == 2
    assert "--metrics goes with --stage final" in capsys.readouterr().err


def test_cli_place_checks_always_on_nets_only(tmp_path, monkeypatch, capsys):
    data = _data()
    _drop_via(data, "iso0")
    assert _cli(tmp_path, monkeypatch, data, "--stage", "place", "--always-on", "y") == 0
    assert capsys.readouterr().out.splitlines() == ["always_on: pass, 4 always-on nets checked"]


# the flow's own figures

def _flow_logs(folder: Path, model: checks.Model, ratio: dict[str, float] | None = None) -> Path:
    """The flow's metrics files, holding this model's own figures divided by ratio."""
    ratio = ratio or {}
    ours = {f.name: f.value for f in checks.block_figures(model)}
    files: dict[str, dict] = {}
    for name, (file, key, unit, _) in checks.FLOW_METRICS.items():
        files.setdefault(file, {})[key] = ours[name] / ratio.get(name, 1.0) / unit
    folder.mkdir(exist_ok=True)
    for file, metrics in files.items():
        (folder / file).write_text(json.dumps(metrics))
    return folder


def test_figures_equal_to_the_flow_pass(tmp_path):
    model = _model()
    result = checks.against_flow(checks.block_figures(model), _flow_logs(tmp_path, model))
    assert result.passed and result.summary() == "against_flow: pass, 4 of 4 figures agree with the flow's own"


def test_utilisation_is_a_fraction_in_the_flow(tmp_path):
    model = _model()
    logs = _flow_logs(tmp_path, model)
    report = json.loads((logs / "6_report.json").read_text())
    figures = {f.name: f.value for f in checks.block_figures(model)}
    assert report["finish__design__instance__utilization"] == pytest.approx(figures["utilisation"] / 100)


# ratio: ours over the flow's
@pytest.mark.parametrize("name, ratio, passes", [
    ("instance_area", 1.009, True), ("instance_area", 0.991, True),
    ("instance_area", 1.011, False), ("instance_area", 0.989, False),
    ("core_area", 2.0, False), ("core_area", 0.5, False),
    ("utilisation", 1.011, False), ("utilisation", 0.989, False),
    ("signal_wire", 1.049, True), ("signal_wire", 0.951, True),
    ("signal_wire", 1.051, False), ("signal_wire", 0.949, False),
])
def test_figures_apart_from_the_flow_fail_in_both_orders(tmp_path, name, ratio, passes):
    model = _model()
    result = checks.against_flow(checks.block_figures(model), _flow_logs(tmp_path, model, {name: ratio}))
    assert result.passed == passes
    if not passes:
        assert _problems(result).startswith(f"{name}: ")


def test_missing_or_garbled_flow_metrics_are_errors(tmp_path):
    model = _model()
    figures = checks.block_figures(model)
    with pytest.raises(BlstashError, match="the flow's metrics are missing"):
        checks.against_flow(figures, tmp_path / "none")
    logs = _flow_logs(tmp_path / "logs", model)
    (logs / "5_2_route.json").write_text("{")
    with pytest.raises(BlstashError, match="not readable metrics"):
        checks.against_flow(figures, logs)
    (logs / "5_2_route.json").write_text("{}")
    with pytest.raises(BlstashError, match="no detailedroute__route__wirelength"):
        checks.against_flow(figures, logs)
    (logs / "5_2_route.json").write_text('{"detailedroute__route__wirelength": "long"}')
    with pytest.raises(BlstashError, match="is not a number"):
        checks.against_flow(figures, logs)
    with pytest.raises(BlstashError, match="no figure signal_wire"):
        checks.against_flow([f for f in figures if f.name != "signal_wire"], _flow_logs(tmp_path / "l2", model))


def test_a_core_of_no_area_is_an_error():
    data = _data()
    data["core"] = [0, 0, 0, 0]
    with pytest.raises(BlstashError, match="has no area"):
        checks.block_figures(_model(data))
