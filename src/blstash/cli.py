"""blstash build | rules | oracle | upset | char | place | spacing | block-check"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import BlstashError


def _block_check(args) -> int:
    import tempfile

    from .block import checks

    if args.metrics and args.stage != "final":
        raise BlstashError("block-check: --metrics goes with --stage final")
    db = Path(args.db)
    with tempfile.TemporaryDirectory(prefix="blstash-block-") as work:
        model = checks.read(db, Path(work))

    if args.stage == "place":
        results = [checks.always_on(model, args.always_on or ())]
    elif args.stage == "pdn":
        results = [checks.switches(model, args.switch), checks.supplies(model, [args.switch])]
    else:
        results = [checks.switches(model, args.switch), checks.supplies(model),
                   checks.always_on(model, args.always_on or ())]

    figures = checks.result_figures(results)
    if args.stage == "final":
        figures = checks.block_figures(model, args.switch) + figures
        if args.metrics:
            results.append(checks.against_flow(figures, Path(args.metrics)))
    for result in results:
        print(result.summary())
        for problem in result.problems:
            print(f"  {problem}")
    for figure in figures if args.stage == "final" else ():
        print(figure.line())

    failed = [r.check for r in results if not r.passed]
    if args.report:
        outcome = f"checks failed: {', '.join(failed)}" if failed else "every check passed"
        lines = [f"written by `blstash block-check --stage {args.stage}` from {db}; {outcome}"]
        lines += [figure.line() for figure in figures]
        report = Path(args.report)
        try:
            report.write_text("\n".join(lines) + "\n")
        except OSError as error:
            raise BlstashError(f"{report}: cannot write the report: {error.strerror}") from None
        print(f"wrote {report}")
    return 1 if failed else 0


def _drawn_balloon(cmd: str, cell: str) -> None:
    from . import balloon, library
    if cell not in library.CELLS or cell not in balloon.CELLS:
        drawn = sorted(set(library.CELLS) & set(balloon.CELLS))
        raise BlstashError(f"{cmd}: {cell!r} is no drawn balloon cell; drawn: {', '.join(drawn)}")


def _place(args) -> int:
    from . import balloon
    from .cells import rlat
    from .char.engine import pool_size

    _drawn_balloon("place", args.cell)
    if args.restarts < 1 or args.moves < 1:
        raise BlstashError(f"place: restarts={args.restarts}, moves={args.moves}: at least 1 each")
    jobs = args.jobs or pool_size()
    recover = balloon.recover_of(args.cell)
    runs, kept = rlat.search_order(recover, args.restarts, args.moves, jobs)
    print("seed  least x-window um  sets at it  least R(S) on the slots um")
    for seed, order, key, r, worst in runs:
        if order is None:
            print(f"{seed:4d}  no order fits the tracks")
            continue
        print(f"{seed:4d}  {key[0] / 1000:17.3f}  {-key[1]:10d}  {r / 1000:8.3f} at "
              f"{' '.join(f'N{k}' for k in worst)}")
    text = rlat.order_text(recover, runs, kept, args.restarts, args.moves)
    path = Path(args.out) / "place" / f"{args.cell}.order"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"kept seed {kept[0]}; wrote {path}")
    return 0


def _spacing(args) -> int:
    from . import balloon, spacing
    from .cells import rlat
    from .oracle import claims

    _drawn_balloon("spacing", args.cell)
    recover = balloon.recover_of(args.cell)
    gds = Path(args.gds) if args.gds else Path(args.out) / "gds" / f"{args.cell}.gds"
    plan = rlat.plan(recover)
    lines = [f"{args.cell}: R(S) of every minimal failing set, measured on {gds}",
             "placement (slot, half, x um):"]
    lines += [f"  {p.slot.name:5s} {'lower' if p.half == 0 else 'upper'}  {p.x / 1000:7.3f}" for p in plan.placed]
    sets = claims.minimal_failing(balloon.balloon(recover))
    results, lowest = spacing.measure(gds, args.cell, sets, recover)
    lines += spacing.report(results, lowest)
    print("\n".join(lines))
    path = Path(args.out) / "spacing" / f"{args.cell}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")
    return 0


def _build(args) -> int:
    from . import library
    if args.all == bool(args.cells):
        raise BlstashError("build: name cells or give --all, not both")
    names = sorted(library.CELLS) if args.all else args.cells
    for n in names:
        if n not in library.CELLS:
            raise library.unknown(n)
    out = Path(args.out)
    library.write_site(out)
    for n in names:
        paths = library.build_cell(n, out)
        print(f"{n}: " + " ".join(str(p) for p in paths.values()))
    for n in sorted(library.CIRCUITS) if args.all else ():
        print(f"{n}: {library.write_schematic(n, out)} (schematic only: not drawn yet)")
    return 0


def _char(args) -> int:
    import numpy as np

    from . import library, schematic, views
    from .char import characterise as ch
    from .char import latch, liberty, spice
    from .char.engine import pool_size

    kit = list(args.kit or [])
    if sum((args.all, bool(args.cells), bool(kit))) != 1:
        raise BlstashError("char: name cells, give --all, or give --kit CELL")
    corners = spice.pick(args.corner)
    jobs = args.jobs or pool_size()
    out, extracted = Path(args.out), Path(args.extracted)
    runs = out / "char" / "runs"
    grid = ch.kit_grid(corners[0])
    th = ch.thresholds(liberty.read_cell(ch.kit_lib(corners[0]), "sg13g2_inv_1")[0])

    if kit:
        subjects = [ch.kit_subject(n, extracted, corners[0]) for n in kit]
        roles = {n: r for n in kit if (r := ch.kit_roles(n, corners[0])) is not None}
        figures, seconds = ch.characterise(subjects, corners, grid, runs / "kit", jobs, th, roles)
        failed = False
        for (name, corner), fig in figures.items():
            errors = ch.compare(fig, fig.corner)
            m = ch.medians(errors)
            print(f"{name} {corner}: median |error| against {ch.kit_lib(fig.corner).name}: "
                  f"delay {m['delay']:.1%} (signed {m['delay_signed']:+.1%}), slew {m['slew']:.1%} "
                  f"(signed {m['slew_signed']:+.1%}); {len(seconds[name, corner])} ngspice runs, "
                  f"{sum(seconds[name, corner]):.1f} s")
            for e in errors:
                r = e.relative
                print(f"  {e.table:28s} median {np.median(r):+.1%}, from {r.min():+.1%} to {r.max():+.1%}")
            if name in roles:
                for what, ours, theirs in ch.constraints(fig, fig.corner):
                    print(f"  {what:28s} ours {' '.join(f'{x * 1e12:.0f}' for x in np.ravel(ours))} ps, "
                          f"the kit's {' '.join(f'{x * 1e12:.0f}' for x in np.ravel(theirs))} ps")
            failed |= max(m["delay"], m["slew"]) > ch.KIT_TOLERANCE
            path = out / "char" / "kit" / corner / f"{name}.lib"
            path.parent.mkdir(parents=True, exist_ok=True)
            extra = ch.kit_extra(name, fig.corner)
            path.write_text(liberty.library(f"{name}_{corner}", fig.corner, [(fig, extra)], ch.GENERATOR, th))
            print(f"wrote {path}")
        return 1 if failed else 0

    names = sorted(library.CELLS) if args.all else args.cells
    pairs = [ch.own_subject(n, extracted) for n in names]
    roles = {n: r for n in names if (r := ch.own_roles(n)) is not None}
    figures, seconds = ch.characterise([s for s, _ in pairs], corners, grid, runs, jobs, th, roles)
    extras = {s.name: e for s, e in pairs}
    for (name, corner), secs in seconds.items():
        print(f"{name} {corner}: {len(secs)} ngspice runs, {sum(secs):.1f} s, longest {max(secs):.1f} s")
    for corner in corners:
        cells = [(figures[s.name, corner.name], extras[s.name]) for s, _ in pairs]
        if args.all:
            # where the locked corner's lib pattern looks, under --out in place of build/
            path = out / corner.lib_path().relative_to("build")
            name = path.stem
        else:
            name = f"{'_'.join(names)}_{corner.name}"
            path = out / "char" / "lib" / corner.name / f"{name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.library(name, corner, cells, ch.GENERATOR, th))
        print(f"wrote {path}")
        if args.all and corner.process == "tt":
            lib = liberty.read(path)
            for s, _ in pairs:
                v = out / "verilog" / f"{s.name}.v"
                v.parent.mkdir(parents=True, exist_ok=True)
                nl = library.CELLS[s.name].netlist()
                group = lib.one("cell", s.name)
                lines = latch.specify(group, roles[s.name]) if s.name in roles else ch.specify(group)
                v.write_text(views.verilog(nl, lines, f"lib/{name}.lib"))
                print(f"wrote {v}")
    return 0


def _oracle(args) -> int:
    import json

    from . import balloon
    from .char.engine import pool_size
    from .oracle import claims, derive, lists, read, report

    if (args.cell is None) == (args.recover is None):
        raise BlstashError("oracle: give either a cell or --recover N")
    try:
        recover = balloon.check_recover(args.recover) if args.cell is None else balloon.recover_of(args.cell)
    except (ValueError, BlstashError) as e:
        raise BlstashError(f"oracle: {e}") from None
    jobs = args.jobs or pool_size()
    if jobs < 1:
        raise BlstashError(f"oracle: jobs={jobs}: at least 1")
    if args.derive:
        if args.lists:
            raise BlstashError("oracle: --derive takes no --lists")
        text, same = derive.report(recover, jobs)
        print(text)
        return 0 if same else 1

    b = balloon.balloon(recover)
    fixed = None
    if args.cell in read.CELLS:
        try:
            from .cells.rdff import READ as fixed
        except ImportError as e:
            raise BlstashError(f"oracle: {args.cell}: the netlist's read node (blstash.cells.rdff READ) "
                               f"cannot be read: {e}") from None
        if type(fixed) is not int or fixed not in read.candidates(b):
            raise BlstashError(f"oracle: {args.cell}: blstash.cells.rdff READ = {fixed!r} is no node "
                               f"that stores D other than Q (N{b.q})")
    node_lists = lists.read(Path(args.lists), b) if args.lists else ()
    r = claims.run(b, node_lists, jobs)
    name = args.cell or f"balloon_r{recover}"
    print(report.text(r, args.cell or f"balloon recover {recover}"))
    data = report.to_json(r, args.cell)
    matches = True
    if fixed is not None:
        counts = read.counts(b, jobs)
        chosen = read.choose(counts)
        matches = fixed == chosen
        print()
        print(read.text(counts, chosen, fixed))
        data["read"] = {"counts": counts, "chosen": chosen, "fixed": fixed}
    out = Path(args.out) / "oracle" / f"{name}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(data, indent=1) + "\n")
    print(f"wrote {out}")
    return 0 if r.passed and matches else 1


def _upset(args) -> int:
    import time

    from .char import spice
    from .char.engine import pool_size
    from .oracle import lists
    from .upset import bench, engine, report
    from .upset import subject as su

    if bool(args.kit) == bool(args.cell):
        raise BlstashError("upset: name a balloon cell, or give --kit CELL")
    if bool(args.lists) == args.qcrit:
        raise BlstashError("upset: give --lists FILE or --qcrit")
    if args.kit and (args.lists or args.netlist):
        raise BlstashError("upset: a kit latch takes --qcrit only, on its extracted netlist")
    if args.signoff and (args.kit or args.corner or args.netlist or args.out):
        raise BlstashError("upset: --signoff takes the corner, the netlist and the folder from signoff; "
                           "give no --kit, --corner, --netlist or --out")
    jobs = args.jobs or pool_size()
    if jobs < 1:
        raise BlstashError(f"upset: jobs={jobs}: at least 1")
    header = None
    netlist = Path(args.netlist) if args.netlist else None
    out = Path(args.out or "build/")
    if args.signoff:
        setting = bench.setting()
        corners, header, netlist, out = [setting.corner], setting.header, setting.netlist, setting.folder
    else:
        corners = spice.pick(args.corner)
    name = args.kit or args.cell
    folder = out / "upset" / name
    extracted = Path(args.extracted)
    if args.kit:
        subject = su.kit_subject(args.kit, extracted)
    else:
        subject = su.balloon_subject(args.cell, extracted, folder, netlist)
    node_lists = lists.read_nets(Path(args.lists), [*subject.nodes, *subject.controls]) if args.lists else []
    print(f"{name}: netlist {report.netlist_used(subject)}")

    failed = 0
    totals = dict(recovered=0, unrecovered=0, runs=0)
    least = []
    for corner in corners:
        t0 = time.monotonic()
        # each list file, and the critical charges, in a folder of its own
        part = folder / ("qcrit" if args.qcrit else Path(args.lists).stem)
        work = part / "runs" / corner.name
        if args.qcrit:
            found = engine.criticals(subject, corner, work, jobs, header)
            path = part / f"{corner.name}.csv"
            report.write(path, report.QCRIT_COLUMNS, report.qcrit_rows(subject, corner.name, found))
            print(f"{name} {corner.name}: critical charge of {len(subject.nodes)} nodes in both states "
                  f"({sum(c.runs for c in found)} ngspice runs, {time.monotonic() - t0:.0f} s)")
            for c in found:
                value = subject.expected(c.net, c.d)
                got = f"{c.charge * 1e15:.4g} fC" if c.charge is not None else f"failed: {c.failure}"
                print(f"  {c.net} with D = {c.d} stored (node at {value}): {got}")
            failed += sum(1 for c in found if c.failure)
            if not any(c.failure for c in found):
                low = engine.least(found)
                least.append(low.charge)
                print(f"  least: {low.net} with D = {low.d} stored, {low.charge * 1e15:.4g} fC")
        else:
            outcomes = engine.upsets(subject, corner, node_lists, work, jobs, header)
            vdd = corner.vdd
            good = sum(o.recovered(vdd) for o in outcomes)
            bad = [o for o in outcomes if o.failure]
            path = part / f"{corner.name}.csv"
            report.write(path, report.COLUMNS, report.rows(subject, corner.name, vdd, outcomes))
            print(f"{name} {corner.name}: {len(node_lists)} lists x 2 states: {good} recovered, "
                  f"{len(outcomes) - good - len(bad)} not, {len(bad)} failed their own checks "
                  f"({sum(o.runs for o in outcomes)} ngspice runs, {time.monotonic() - t0:.0f} s)")
            for line in report.misses(outcomes, vdd):
                print(f"  {line}")
            for o in outcomes:
                if o.failure is None and o.oracle is not None and o.oracle != o.recovered(vdd):
                    print(f"  differs from the oracle: {' '.join(o.nets)} with D = {o.d} stored")
            for o in bad:
                print(f"  check failed: {o.failure}")
            failed += len(bad)
            totals["recovered"] += good
            totals["unrecovered"] += len(outcomes) - good - len(bad)
            totals["runs"] += len(outcomes)
        print(f"wrote {path}")
    if args.qcrit:
        if least and len(least) == len(corners):
            print(f"qcrit_least_fc = {min(least) * 1e15:.4g}")
    else:
        for key, value in totals.items():
            print(f"{key} = {value}")
    if failed:
        print(f"upset: {failed} searches or lists failed their own checks", file=sys.stderr)
    return 1 if failed else 0


def _rules(args) -> int:
    from . import rules
    if args.probe:
        from .rules_probe import probe_main
        return probe_main(Path(args.out))
    for name in rules.USED:
        print(f"{name:8s} {rules.rule(name):8.3f} um  {rules.source(name).name}")
    who, oh = rules.kit_overhang()
    print(f"island keep-out {rules.island_keepout():.3f} um = NW.b1 {rules.rule('NW.b1')} "
          f"+ largest kit NWell overhang {oh} ({who})")
    return 0


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="blstash", description=__doc__)
    sub = p.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="write GDS, LEF, SPICE and Verilog of cells")
    b.add_argument("cells", nargs="*")
    b.add_argument("--all", action="store_true", help="every cell the library has, and the schematic of each circuit not drawn yet")
    b.add_argument("--out", default="build/")
    r = sub.add_parser("rules", help="the kit rule values the generator uses")
    r.add_argument("--probe", action="store_true", help="have the kit's DRC deck confirm each value")
    r.add_argument("--out", default="build/rules")
    c = sub.add_parser("char", help="characterise cells into Liberty (and Verilog specify delays)")
    c.add_argument("cells", nargs="*")
    c.add_argument("--all", action="store_true", help="every cell: out/lib/CORNER/blstash_CORNER.lib and out/verilog/")
    c.add_argument("--kit", nargs="+", metavar="CELL", help="kit cells, compared with the kit's own Liberty")
    c.add_argument("--corner", nargs="+", help="corners of signoff/blstash.limits.toml (default: all)")
    c.add_argument("--out", default="build/")
    c.add_argument("--extracted", default="build/extracted", help="where `signoff extract` wrote the netlists")
    c.add_argument("-j", "--jobs", type=int, default=0, help="ngspice runs at once (default: the cores this process may use)")
    o = sub.add_parser("oracle", help="prove a balloon's upset and write claims by explicit search and z3")
    o.add_argument("cell", nargs="?", help="a cell that holds a balloon (bl_rlat_r2_x1 ...)")
    o.add_argument("--recover", type=int, help="the balloon of this many upsets (2 to 4), without a cell")
    o.add_argument("--lists", help="a file of node lists: each one's verdict in both stored states")
    o.add_argument("--derive", action="store_true", help="rank the family of wirings and search the least TG set")
    o.add_argument("--out", default="build/", help="out/oracle/NAME.json")
    o.add_argument("-j", "--jobs", type=int, default=0, help="search processes (default: the cores this process may use)")
    k = sub.add_parser("block-check", help="check a block database: header switches, VDDR supplies, always-on nets")
    k.add_argument("db", help="an OpenROAD database (.odb)")
    k.add_argument("--stage", required=True, choices=("pdn", "place", "final"),
                   help="pdn: switches and their supplies; place: always-on nets; "
                        "final: every check and the block's figures")
    k.add_argument("--switch", default="bl_hdrsw_x2", help="the header switch master pdngen placed")
    k.add_argument("--always-on", nargs="+", metavar="PATTERN", help="ports whose nets are always-on (fnmatch; --stage place and final)")
    k.add_argument("--report", help="write the figures to this file")
    k.add_argument("--metrics", help="the flow's log folder: its final report's areas and the router's "
                                     "wire length must agree with the figures (--stage final)")
    u = sub.add_parser("upset", help="strike a balloon latch's node lists in SPICE, or find each node's critical charge")
    u.add_argument("cell", nargs="?", help="a balloon latch (bl_rlat_r2_x1 ...)")
    u.add_argument("--lists", help="a file of node lists, each struck in both stored states on the ladder of charges")
    u.add_argument("--qcrit", action="store_true", help="each node's critical charge in both stored states")
    u.add_argument("--kit", metavar="CELL", help="a kit latch's extracted netlist (sg13g2_dlhq_1), with --qcrit")
    u.add_argument("--corner", nargs="+", help="corners of signoff/blstash.limits.toml (default: all)")
    u.add_argument("--netlist", help="this netlist in place of the extracted one or the schematic")
    u.add_argument("--extracted", default="build/extracted", help="where `signoff extract` wrote the netlists")
    u.add_argument("--out", help="out/upset/CELL/LISTS/CORNER.csv, LISTS the list file's name or qcrit "
                                 "(default: build/)")
    u.add_argument("--signoff", action="store_true",
                   help="as a signoff command bench: the corner, the model lines, the netlist and the folder "
                        "(in place of --out) from SIGNOFF_*")
    u.add_argument("-j", "--jobs", type=int, default=0, help="ngspice runs at once (default: the cores this process may use)")
    pl = sub.add_parser("place", help="search the slot order of a drawn balloon cell (out/place/CELL.order)")
    pl.add_argument("cell", help="a drawn balloon cell (bl_rlat_r2_x1)")
    pl.add_argument("--restarts", type=int, default=16, help="searches from seeds 1 to N (default 16)")
    pl.add_argument("--moves", type=int, default=4000, help="swaps a search (default 4000)")
    pl.add_argument("--out", default="build/")
    pl.add_argument("-j", "--jobs", type=int, default=0, help="searches at once (default: the cores this process may use)")
    sp = sub.add_parser("spacing", help="critical radius R(S) of every minimal failing set, measured on the GDS")
    sp.add_argument("cell", help="a drawn balloon cell (bl_rlat_r2_x1)")
    sp.add_argument("--gds", help="this GDS in place of OUT/gds/CELL.gds")
    sp.add_argument("--out", default="build/", help="out/spacing/CELL.txt")
    args = p.parse_args(argv)
    try:
        if args.cmd == "build":
            return _build(args)
        if args.cmd == "rules":
            return _rules(args)
        if args.cmd == "char":
            return _char(args)
        if args.cmd == "oracle":
            return _oracle(args)
        if args.cmd == "block-check":
            return _block_check(args)
        if args.cmd == "upset":
            return _upset(args)
        if args.cmd == "spacing":
            return _spacing(args)
        if args.cmd == "place":
            return _place(args)
        raise BlstashError(f"{args.cmd}: no handler for this command")
    except BlstashError as e:
        print(f"blstash: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
