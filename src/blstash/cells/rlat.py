from __future__ import annotations

import functools
from dataclasses import dataclass
from pathlib import Path

from .. import balloon as bl
from .. import place, rules, tech, template
from ..canvas import Canvas, Frame, ceil_grid, nm
from ..errors import BlstashError
from ..leaves import stack
from ..netlist import Mos, Netlist

PORTS = ("D", "GATE", "Q", "VDDR", "VDDV", "VSS")


@dataclass(frozen=True)
class Sizes:
    """Device widths of a balloon latch, nm."""
    ce_n: int = 420
    ce_p: int = 640
    tg_n: int = 420
    tg_p: int = 420
    # each GATEB inverter drives one TG PMOS and one gated CE's NMOS
    inv_n: int = 300
    inv_p: int = 420
    # Q's buffer: a small first stage off the balloon node, then sg13g2_inv_1's devices
    buf1_n: int = 300
    buf1_p: int = 420
    buf2_n: int = 740
    buf2_p: int = 1120

    def total(self, recover: int) -> int:
        """Device width of the balloon, its TGs and their GATEB inverters (the buffer is
        the same at every size)."""
        b = bl.balloon(recover)
        ces = len(b.nodes) * 2 * (self.ce_n + self.ce_p) + len(b.gated) * (self.ce_n + self.ce_p)
        tgs = len(b.written) * (self.tg_n + self.tg_p + self.inv_n + self.inv_p)
        return ces + tgs


# the balloon sizing's choice: the least total width at which every 1- and 2-node set and
# the paper's lists recover at tt and ss, the TGs win their writes at ss, no node's critical
# charge is under sg13g2_dlhq_1's, and a floating D adds under 5 nA at ss
SIZES = Sizes()


# the balloon and Q's buffers are on VDDR; VDDV only passes through
LIBERTY = {"pg_types": {"VDDR": "backup_power", "VDDV": "primary_power", "VSS": "primary_ground"}}


def name(recover: int) -> str:
    return f"bl_rlat_r{recover}_x1"


def gateb(k: int) -> str:
    return f"GATEB{k}"


def controls(recover: int) -> tuple[str, ...]:
    """The control nets an upset can strike: each TG's own GATEB."""
    return tuple(gateb(k) for k in bl.balloon(recover).written)


def netlist(recover: int, sizes: Sizes = SIZES) -> Netlist:
    # D reaches only the TGs' source/drains and drives no gate, so a floating D opens no
    # path from VDDR to VSS
    b = bl.balloon(recover)
    devices = balloon_devices(recover, sizes)
    devices += [
        Mos("MN_QB", "n", "QB", f"N{b.q}", "VSS", "VSS", sizes.buf1_n),
        Mos("MP_QB", "p", "QB", f"N{b.q}", "VDDR", "VDDR", sizes.buf1_p),
        Mos("MN_Q", "n", "Q", "QB", "VSS", "VSS", sizes.buf2_n),
        Mos("MP_Q", "p", "Q", "QB", "VDDR", "VDDR", sizes.buf2_p),
    ]
    return Netlist(
        cell=name(recover), ports=PORTS, inputs=("D", "GATE"), outputs=("Q",),
        supplies=("VDDR", "VDDV", "VSS"), devices=tuple(devices),
        function={}, power="VDDR", latch=("Q", "GATE", "D"),
    )


def balloon_devices(recover: int, sizes: Sizes = SIZES, gate: str = "GATE", inverted=gateb,
                    d: str = "D") -> list[Mos]:
    """The balloon on VDDR: its CEs, each write TG from `d`, and for each TG the inverter of
    `gate` that drives the TG's PMOS and the gated CE's NMOS. The latch and the retention flop
    share it; the flop's `gate` is SAVE and its `d` the write net W."""
    b = bl.balloon(recover)
    devices = []
    for k in b.nodes:
        a, c = b.inputs[k]
        out = f"N{k}"
        pull_up = [f"N{a}", f"N{c}"]
        pull_down = [f"N{a}", f"N{c}"]
        if k in b.gated:
            # the clock pair sits at the rails, so the node's own diffusions are the data pair's
            pull_up.insert(0, gate)
            pull_down.insert(0, inverted(k))
        devices += _stack("p", out, "VDDR", pull_up, sizes.ce_p, f"CE{k}")
        devices += _stack("n", out, "VSS", pull_down, sizes.ce_n, f"CE{k}")
    for k in b.written:
        devices += [
            Mos(f"MN_INV{k}", "n", inverted(k), gate, "VSS", "VSS", sizes.inv_n),
            Mos(f"MP_INV{k}", "p", inverted(k), gate, "VDDR", "VDDR", sizes.inv_p),
            Mos(f"MN_TG{k}", "n", f"N{k}", gate, d, "VSS", sizes.tg_n),
            Mos(f"MP_TG{k}", "p", f"N{k}", inverted(k), d, "VDDR", sizes.tg_p),
        ]
    return devices


def _stack(kind: str, out: str, rail: str, gates: list[str], w: int, ce: str) -> list[Mos]:
    """Series devices from the rail (first gate) to the output (last gate)."""
    side = "P" if kind == "p" else "N"
    nets = [rail] + [f"{out}_{side}{i}" for i in range(1, len(gates))] + [out]
    return [Mos(f"M{side}_{ce}_{i}", kind, nets[i + 1], g, nets[i], rail, w)
            for i, g in enumerate(gates)]


# the recover values drawn so far
DRAWN = (2,)
PIN_LEN = 1200       # design choice: as the iso cell's pins


def slots(recover: int, sizes: Sizes = SIZES) -> list[tuple[stack.Slot, int]]:
    """Every slot with its half: the nodes that follow D, their TGs and Q's output stage in
    the lower half; the other nodes, the GATEB inverters and Q's first stage in the upper."""
    b = bl.balloon(recover)
    half = {k: place.LOWER if b.follows_d[k] else place.UPPER for k in b.nodes}
    out = []
    for k in b.nodes:
        a, c = (f"N{j}" for j in b.inputs[k])
        if k in b.written:
            if k not in b.gated:
                raise BlstashError(f"{name(recover)}: CE{k} has a TG but is not gated, which no "
                                   "leaf draws yet")
            if half[k] != place.LOWER:
                raise BlstashError(f"{name(recover)}: N{k} has a TG but does not follow D")
            slot = stack.gated_ce_tg(f"CE{k}", f"N{k}", a, c, "GATE", gateb(k), "D",
                                     sizes.ce_n, sizes.ce_p, sizes.tg_n, sizes.tg_p)
        else:
            slot = stack.ce(f"CE{k}", f"N{k}", a, c, sizes.ce_n, sizes.ce_p)
        out.append((slot, half[k]))
    for k in b.written:
        out.append((stack.inverter(f"INV{k}", gateb(k), "GATE", sizes.inv_n, sizes.inv_p), place.UPPER))
    out.append((stack.inverter("BUF1", "QB", f"N{b.q}", sizes.buf1_n, sizes.buf1_p), 1 - half[b.q]))
    out.append((stack.inverter2("BUF2", "Q", "QB", sizes.buf2_n, sizes.buf2_p), half[b.q]))
    return out


def storage(recover: int) -> dict[str, bool]:
    """Each balloon node, True where it stores D."""
    return {f"N{k}": f for k, f in bl.balloon(recover).follows_d.items()}


def node_nets(recover: int) -> dict[int, tuple[str, ...]]:
    """The nets whose diffusions count as each node: its own, and the GATEB net of its TG,
    which writes it when struck."""
    b = bl.balloon(recover)
    return {k: (f"N{k}",) + ((gateb(k),) if k in b.written else ()) for k in b.nodes}


def failing_sets(recover: int) -> list[tuple[int, ...]]:
    """The oracle's minimal failing sets of any size, both stored states together."""
    from ..oracle import claims
    return sorted({nodes for nodes, _ in claims.minimal_failing(bl.balloon(recover))})


@dataclass
class Plan:
    recover: int
    placed: list
    sites: int
    width: int
    tracks: dict            # half -> {net: track index}
    pads: dict              # half -> {net: [pad x]}
    pins: dict              # "D", "Q", "GATE" -> x
    ties: tuple             # (x0, x1) of the island's two ties
    score: tuple
    pmos: tuple             # x of the leftmost and rightmost PMOS Activ edges


def _heights() -> dict[str, int]:
    yn = template.nmos_edge()
    n_max = max(SIZES.ce_n, SIZES.tg_n, SIZES.inv_n, SIZES.buf1_n, SIZES.buf2_n // 2)
    yp = yn + n_max + nm("NW.d") + nm("NW.c")
    return {"n": yn, "p": yp}


# the order search that `blstash place` runs: restarts from seeds 1 to RESTARTS, each of
# place.MOVES swaps; the best order of each is then judged by R(S) on its slots
RESTARTS = 16


class _Setup:
    """What plan and the order search share: the slots, the first slot's x, the pins and
    the island's ties."""

    def __init__(self, recover: int):
        if recover not in DRAWN:
            raise BlstashError(f"{name(recover)} is not drawn yet")
        self.recover = recover
        self.K = K = template.keepout()
        self.slots = slots(recover)
        # the island's first tie sits under the lower strap at its left end; the first slot
        # starts with its PMOS NW.c inside the island and its lanes clear of the tie
        self.tap_w = max(template.tap_h(), ceil_grid(rules.rule("Act.d") * 1e6 / template.tap_h()))  # Act.d: um2
        self.ntap = (K + nm("NW.e"), K + nm("NW.e") + self.tap_w)
        self.x0 = max(self._start(s) for s, _ in self.slots)
        # the D pin left of every slot, clear of the VDDR stripe; each pin is a Metal1 bar
        # PIN_LEN long with its Via1 at the end that meets its track
        self.x_d = ceil_grid(template.stripe_x() + template.STRIPE_W // 2 + nm("M2.b") + PIN_LEN
                             - place.via_pad() // 2)
        self.n_tracks = len(place.tracks())

    def _start(self, first: stack.Slot) -> int:
        p0 = min(r.x0 for r in first.rows if r.kind == "p")
        l0 = min(x for x, _, _ in first.lanes())
        return ceil_grid(max(self.K + nm("NW.c") - p0, self.ntap[1] + place.lane_to_activ() - l0))

    def right(self, placed):
        """The second tie right of every lane (LU.a leaves no P+ Activ past 20 um from a
        tie), then GATE's bridge and the Q pin."""
        r0 = ceil_grid(max(x for p in placed for x, _, _ in p.lanes()) + place.lane_to_activ())
        x_g = ceil_grid(max([x + place.pad_to_pad() for p in placed[-2:] for x, _, _ in p.lanes()]
                            + [x + place.col_to_pad() for p in placed[-2:] for x, _, _ in p.columns()]
                            + [a1 + place.lane_to_activ() for p in placed[-2:] for _, _, a1 in p.activ()]
                            + [r0 + self.tap_w + place.lane_to_activ()]))
        return (r0, r0 + self.tap_w), x_g, x_g + place.pad_to_pad()

    def extra(self, placed):
        _, x_g, x_q = self.right(placed)
        return {place.LOWER: {"D": [self.x_d], "Q": [x_q], "GATE": [x_g]}, place.UPPER: {"GATE": [x_g]}}


def _restart(recover: int, seed: int, moves: int):
    """(seed, order, key, least R nm, its set), or (seed, None, ...) where the search found
    no order that fits the tracks."""
    setup = _Setup(recover)
    try:
        order, key = place.search(setup.slots, failing_sets(recover), node_nets(recover), setup.x0,
                                  setup.extra, setup.n_tracks, seed=seed, moves=moves)
    except BlstashError:
        return seed, None, None, None, None
    placed = place.positions(order, setup.x0)
    r, worst = place.least_radius(placed, failing_sets(recover), node_nets(recover), _heights(),
                                  template.cell_h())
    return seed, [(slot.name, half) for slot, half in order], key, r, worst


def search_order(recover: int, restarts: int = RESTARTS, moves: int = place.MOVES, jobs: int = 1):
    """Every restart's best order, and the one kept: the largest least R(S) on the slots
    to 1 nm, then the best x-window key, then the lower seed."""
    from concurrent.futures import ProcessPoolExecutor
    seeds = range(place.SEED, place.SEED + restarts)
    if jobs > 1:
        with ProcessPoolExecutor(jobs) as pool:
            runs = list(pool.map(_restart, [recover] * restarts, seeds, [moves] * restarts))
    else:
        runs = [_restart(recover, seed, moves) for seed in seeds]
    return runs, choose(runs)


def choose(runs):
    """The run (seed, order, key, R nm, set) with the largest least R(S) to 1 nm, then the
    best x-window key, then the lower seed."""
    found = [run for run in runs if run[1] is not None]
    if not found:
        raise BlstashError(f"place: none of {len(runs)} searches found an order that fits the tracks")
    return max(found, key=lambda run: (round(run[3]), run[2], -run[0]))


def order_path(recover: int) -> Path:
    return Path(__file__).with_name(f"{name(recover)}.order")


def order_text(recover: int, runs, kept, restarts: int, moves: int) -> str:
    seed, order, key, r, worst = kept
    lines = [f"# {name(recover)}: slot order written by `blstash place {name(recover)}` "
             "(src/blstash/place.py); do not edit.",
             f"# {restarts} restarts of {moves} swaps from seed {place.SEED}; kept seed {seed}: "
             f"least x-window {key[0] / 1000:.3f} um, least R(S) on the slots {r / 1000:.3f} um "
             f"at {' '.join(f'N{k}' for k in worst)}"]
    lines += [f"{slot} {'lower' if half == place.LOWER else 'upper'}" for slot, half in order]
    return "\n".join(lines) + "\n"


def read_order(recover: int, path: Path | None = None) -> list[tuple[stack.Slot, int]]:
    """The committed slot order, checked against the cell's slots."""
    path = path or order_path(recover)
    try:
        text = path.read_text()
    except OSError as e:
        raise BlstashError(f"{path}: cannot read the slot order ({e.strerror}); `make place` writes it") from None
    by_name = {slot.name: (slot, half) for slot, half in slots(recover)}
    order = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        if len(f) != 2 or f[1] not in ("lower", "upper") or f[0] not in by_name:
            raise BlstashError(f"{path}:{n}: {line!r} is not a slot of {name(recover)} and its half")
        slot, half = by_name[f[0]]
        if half != (place.LOWER if f[1] == "lower" else place.UPPER):
            raise BlstashError(f"{path}:{n}: {f[0]} belongs in the other half; `make place` renews the order")
        order.append((slot, half))
    names = [slot.name for slot, _ in order]
    if sorted(names) != sorted(by_name):
        raise BlstashError(f"{path}: the order names {sorted(names)}, the cell has {sorted(by_name)}; "
                           "`make place` renews it")
    return order


@functools.lru_cache(maxsize=None)
def plan(recover: int = 2) -> Plan:
    setup = _Setup(recover)
    placed = place.positions(read_order(recover), setup.x0)
    ext = setup.extra(placed)
    pads = place.nets_by_half(placed, ext)
    tracks = {h: place.assign(pads[h], setup.n_tracks) for h in (place.LOWER, place.UPPER)}
    if any(t is None for t in tracks.values()):
        raise BlstashError(f"{order_path(recover)}: the order's nets need more than {setup.n_tracks} "
                           "tracks a half; `make place` renews it")
    tie_r, x_g, x_q = setup.right(placed)
    p_left = min(p.x + r.x0 for p in placed for r in p.slot.rows if r.kind == "p")
    p_right = max(p.x + r.x1 for p in placed for r in p.slot.rows if r.kind == "p")
    need = max(p_right + nm("NW.c") + setup.K, tie_r[1] + nm("NW.e") + setup.K,
               x_q - place.via_pad() // 2 + PIN_LEN + nm("M1.b"))
    sites = -(-need // template.site_w())
    score = place.score(placed, failing_sets(recover), node_nets(recover))
    return Plan(recover, placed, sites, sites * template.site_w(), tracks, pads,
                {"D": setup.x_d, "Q": x_q, "GATE": x_g}, (setup.ntap, tie_r), score,
                (p_left, p_right))


def layout(recover: int = 2) -> Canvas:
    pl = plan(recover)
    cv = Canvas(name(recover))
    w = template.frame(cv, pl.sites)
    H, ROW = template.cell_h(), template.row_h()
    K = template.keepout()
    ys = _heights()
    ty = place.tracks()
    half_rail, gap, pad = template.RAIL_W // 2, template.strap_gap(), place.via_pad()
    strap = (ROW - half_rail - gap - pad, ROW - half_rail - gap)
    frames = {place.LOWER: Frame(cv), place.UPPER: Frame(cv, height=H)}
    a = nm("Cnt.a")
    lane_h = place.lane_pad_h()

    def via(f, x, y):
        f.rect("Metal1", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)
        f.rect("Via1", x - nm("V1.a") // 2, y - nm("V1.a") // 2, x + nm("V1.a") // 2, y + nm("V1.a") // 2)
        f.rect("Metal2", x - pad // 2, y - pad // 2, x + pad // 2, y + pad // 2)

    def lane_pad(f, x, y):
        f.rect("Cont", x - a // 2, y - a // 2, x + a // 2, y + a // 2)
        d = nm("Cnt.d")
        f.rect("GatPoly", x - a // 2 - d, y - a // 2 - d, x + a // 2 + d, y + a // 2 + d)
        f.rect("Metal1", x - pad // 2, y - lane_h // 2, x + pad // 2, y + lane_h // 2)
        via(f, x, y)

    vddr_x = {place.LOWER: [], place.UPPER: []}
    psd = {place.LOWER: [], place.UPPER: []}
    for p in pl.placed:
        f, other = frames[p.half], frames[1 - p.half]
        metal = {}
        bottom = {}
        for r in p.slot.rows:
            y0 = ys[r.kind]
            for key, span in stack.draw_row(f, r, p.x, y0).items():
                lo, hi = metal.get(key, span)
                metal[key] = (min(lo, span[0]), max(hi, span[1]))
            for x, _ in r.gates:
                bottom[x] = min(bottom.get(x, y0), y0)
            if r.kind == "p":
                psd[p.half].append((p.x + r.x0, p.x + r.x1))
        for x, net, _ in p.columns():
            lo, hi = metal[x - p.x, net]
            if net == "VSS":
                lo = 0
            elif net == "VDDR":
                hi = strap[1]
                vddr_x[p.half].append(x)
            else:
                y = ty[pl.tracks[p.half][net]]
                lo, hi = min(lo, y - pad // 2), max(hi, y + pad // 2)
                via(f, x, y)
            f.rect("Metal1", x - a // 2, lo, x + a // 2, hi)
        for x, net, _ in p.lanes():
            y = ty[pl.tracks[1 - p.half][net]]
            g = nm("Gat.a") // 2
            f.rect("GatPoly", x - g, bottom[x - p.x] - nm("Gat.c"), x + g, H - y)
            lane_pad(other, x, y)

    # one pSD over every PMOS row of a half: rows of slots apart would leave pSD gaps
    # under pSD.b
    side, ends = nm("pSD.c"), max(nm("pSD.c"), nm("pSD.i"))
    p_top = ys["p"] + max(r.w for p in pl.placed for r in p.slot.rows if r.kind == "p")
    for h, f in frames.items():
        f.rect("pSD", min(x0 for x0, _ in psd[h]) - side, ys["p"] - ends,
               max(x1 for _, x1 in psd[h]) + side, p_top + ends)

    # the VDDR straps under the VDDV rail, each with its Via1 to the stripe
    for h, f in frames.items():
        if not vddr_x[h]:
            raise BlstashError(f"{name(recover)}: a half without a VDDR column")
        x1 = max(vddr_x[h]) + a // 2
        if h == place.LOWER:
            x1 = max(x1, pl.ties[1][1])
        f.rect("Metal1", template.stripe_x() - pad // 2, strap[0], x1, strap[1])
    template.stripe_via(cv, (strap[0] + strap[1]) // 2)
    template.stripe_via(cv, H - (strap[0] + strap[1]) // 2)

    # the island and its tie under the lower strap
    tcy = (strap[0] + strap[1]) // 2
    th = template.tap_h()
    for t0, t1 in pl.ties:
        cv.rect("Activ", t0, tcy - th // 2, t1, tcy + th // 2)
        tcx = (t0 + t1) // 2
        cv.rect("Cont", tcx - a // 2, tcy - a // 2, tcx + a // 2, tcy + a // 2)
    well = ys["p"] - nm("NW.c")
    p_left, p_right = pl.pmos
    if p_left - nm("NW.c") < K or p_right + nm("NW.c") > w - K:
        raise BlstashError(f"{name(recover)}: a PMOS lies less than NW.c inside the island")
    cv.rect("NWell", K, well, w - K, H - well)

    # Metal2 tracks, each internal net labelled once on its own
    labelled = set()
    for h, f in frames.items():
        for net, (x0, x1) in place.spans(pl.pads[h]).items():
            y = ty[pl.tracks[h][net]]
            f.rect("Metal2", x0, y - nm("M2.a") // 2, x1, y + nm("M2.a") // 2)
            if net not in PORTS and net not in labelled:
                cv.label(net, "Metal2", x0 + pad // 2, f.y(y))
                labelled.add(net)

    # pins: D left of the slots, GATE's bridge and Q in the right keep-out
    lower, upper = frames[place.LOWER], frames[place.UPPER]

    def bar(f, net, x, y, left):
        """The pin: a Metal1 bar as tall as a lane pad, from the pad at x away from the slots."""
        h = pad // 2
        x0, x1 = (x + h - PIN_LEN, x + h) if left else (x - h, x - h + PIN_LEN)
        f.pin(net, "Metal1", x0, y - lane_h // 2, x1, y + lane_h // 2)

    for net in ("D", "Q"):
        x, y = pl.pins[net], ty[pl.tracks[place.LOWER][net]]
        via(lower, x, y)
        bar(lower, net, x, y, net == "D")
    x = pl.pins["GATE"]
    y_lo, y_up = ty[pl.tracks[place.LOWER]["GATE"]], ty[pl.tracks[place.UPPER]["GATE"]]
    lane_pad(lower, x, y_lo)
    lane_pad(upper, x, y_up)
    g = nm("Gat.a") // 2
    cv.rect("GatPoly", x - g, y_lo, x + g, H - y_up)
    bar(upper, "GATE", x, y_up, False)

    # The VSS strap joins the two VSS rails in the cell's own metal. It stands M2.b right of
    # the pin bars, so that Metal2 can reach a Via1 anywhere on Q's bar. The left keep-out
    # has none because a strap there would leave no room for a Via1 on D's bar.
    bars = max(pl.pins[net] - pad // 2 + PIN_LEN for net in ("Q", "GATE"))
    vss_strap(cv, bars + nm("M2.b"), w)
    return cv


def vss_strap(cv: Canvas, x0: int, width: int) -> tuple[int, int, int, int]:
    """A Metal2 VSS pin one Via1 pad wide from x0, across both VSS rails to their outer
    edges, with a Via1 on each rail. Returns its box."""
    half, h, p = template.RAIL_W // 2, template.cell_h(), template.via1_pad()
    box = (x0, -half, x0 + p, h + half)
    template.strap_room(cv, box, width)
    cv.pin("VSS", "Metal2", *box)
    a, xc = nm("V1.a"), x0 + p // 2
    for yc in (0, h):
        cv.rect("Via1", xc - a // 2, yc - a // 2, xc + a // 2, yc + a // 2)
    return box


class R2:
    """bl_rlat_r2_x1 as the library lists its cells."""
    NAME = name(2)
    LIBERTY = LIBERTY

    @staticmethod
    def netlist() -> Netlist:
        return netlist(2)

    @staticmethod
    def layout() -> Canvas:
        return layout(2)

    @classmethod
    def sites(cls) -> int:
        return plan(2).sites

    @staticmethod
    def storage() -> dict[str, bool]:
        return storage(2)
