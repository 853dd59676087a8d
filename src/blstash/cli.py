"""blstash build | rules | oracle | upset | char | spacing"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .errors import BlstashError

NOT_BUILT = {
    "oracle": "the balloon topology and its oracle",
    "upset": "the SPICE injection engine",
    "char": "the characteriser",
    "spacing": "placement and spacing",
}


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
    return 0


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
    b.add_argument("--all", action="store_true", help="every cell the library has")
    b.add_argument("--out", default="build/")
    r = sub.add_parser("rules", help="the kit rule values the generator uses")
    r.add_argument("--probe", action="store_true", help="have the kit's DRC deck confirm each value")
    r.add_argument("--out", default="build/rules")
    for cmd, what in NOT_BUILT.items():
        s = sub.add_parser(cmd, help=f"not built yet: {what}")
        s.add_argument("rest", nargs=argparse.REMAINDER)
    args = p.parse_args(argv)
    try:
        if args.cmd == "build":
            return _build(args)
        if args.cmd == "rules":
            return _rules(args)
        raise BlstashError(f"{args.cmd}: not built yet ({NOT_BUILT[args.cmd]}; signoff/pending)")
    except BlstashError as e:
        print(f"blstash: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
