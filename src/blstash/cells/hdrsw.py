from __future__ import annotations

from .. import rules, template
from ..canvas import Canvas, Frame, ceil_grid, nm
from ..errors import BlstashError
from ..leaves.header import fingers
from ..leaves.mos import mos_row, poly_contact, row_width
from ..netlist import Mos, Netlist

NAME = "bl_hdrsw_x2"
# the least whole number of sites that holds two keep-outs, the switch, the island's tie
# and the buffers
SITES = 22
# design choice: six fingers as tall as the template allows, so sources sit at both ends
# and the on-resistance at ss stays a quarter under its limit
FINGERS = 6
# Buffer widths (design choice): each pair's output stage as sg13g2_and2_1's output
# inverter, its first stage as that cell's NAND2 devices.
W_N_OUT, W_P_OUT = 740, 1120
W_N_IN, W_P_IN = 640, 840
PIN_LEN = 1200       # design choice: as bl_iso_and_x1's pins

# Liberty: a coarse-grain header; VDDV follows VDDR while SLEEP = 0
LIBERTY = {
    "pg_types": {"VDDR": "primary_power", "VDDV": "internal_power", "VSS": "primary_ground"},
    "pg_attrs": {"VDDV": (("direction", "output"), ("switch_function", '"!SLEEP"'),
                          ("pg_function", '"VDDR"'))},
    "cell": (("switch_cell_type", "coarse_grain"),),
    "pins": {"SLEEP": (("switch_pin", "true"),)},
}


def switch_y() -> dict[str, int]:
    """Heights in the lower row: the VDDR strap under the switch, the Activ's lower edge,
    and the lowest and highest source contact edges (sources stop a strap gap short of the
    VDDV rail; drains run on under it)."""
    half, gap = template.RAIL_W // 2, template.strap_gap()
    strap0 = half + gap
    strap1 = strap0 + template.via1_pad()
    first = strap1 + gap + nm("M1.c1")
    return {"strap0": strap0, "strap1": strap1, "activ0": first - nm("Cnt.c"), "first": first,
            "source_top": template.row_h() - half - gap - nm("M1.c1")}


def finger_w() -> int:
    return template.cell_h() - 2 * switch_y()["activ0"]


def netlist() -> Netlist:
    return Netlist(
        cell=NAME,
        ports=("SLEEP", "SLEEP_ACK", "VDDR", "VDDV", "VSS"),
        inputs=("SLEEP",), outputs=("SLEEP_ACK",), supplies=("VDDR", "VDDV", "VSS"),
        devices=(
            Mos("MN_SLEEPB", "n", "SLEEPB", "SLEEP", "VSS", "VSS", W_N_IN),
            Mos("MP_SLEEPB", "p", "SLEEPB", "SLEEP", "VDDR", "VDDR", W_P_IN),
            Mos("MN_GATE", "n", "GATE", "SLEEPB", "VSS", "VSS", W_N_OUT),
            Mos("MP_GATE", "p", "GATE", "SLEEPB", "VDDR", "VDDR", W_P_OUT),
            Mos("MN_ACKB", "n", "ACKB", "GATE", "VSS", "VSS", W_N_IN),
            Mos("MP_ACKB", "p", "ACKB", "GATE", "VDDR", "VDDR", W_P_IN),
            Mos("MN_ACK", "n", "SLEEP_ACK", "ACKB", "VSS", "VSS", W_N_OUT),
            Mos("MP_ACK", "p", "SLEEP_ACK", "ACKB", "VDDR", "VDDR", W_P_OUT),
            Mos("MP_SW", "p", "VDDV", "GATE", "VDDR", "VDDR", FINGERS * finger_w()),
        ),
        function={"SLEEP_ACK": "SLEEP"},
        power="VDDR",
    )


def _pair(f: Frame, out2: str, out1: str, in1: str, strap: tuple[int, int], reach: int | None,
          pins: tuple[bool, bool]) -> dict:
    """Two inverters in the frame's lower-row orientation, Activ from x = 0: in1 -> out1
    on the right gate, out1 -> out2 on the left. out2 leaves on a bar left of the rows,
    in1 on a contact right of them whose Metal1 reaches x = reach (PIN_LEN without one).
    pins: label (out2, in1)."""
    m1b, m1e = nm("M1.b"), nm("M1.c1")
    cnt_a, cnt_d, cnt_e = nm("Cnt.a"), nm("Cnt.d"), nm("Cnt.e")
    yn0 = template.nmos_edge()
    n_top = yn0 + max(W_N_OUT, W_N_IN)
    p_top = n_top + nm("NW.d") + nm("NW.c") + max(W_P_OUT, W_P_IN)
    p_bottom = p_top - max(W_P_OUT, W_P_IN)
    gates_y = (yn0 - nm("Gat.c"), p_top + nm("Gat.c"))
    nmos = mos_row(f, "n", 0, yn0, [W_N_OUT, W_N_IN], [out2, "VSS", out1], gate_ext=gates_y)
    pmos = mos_row(f, "p", 0, p_top, [W_P_OUT, W_P_IN], [out2, "VDDR", out1], from_top=True,
                   gate_ext=gates_y)
    for i in (0, 2):
        if pmos.m1_y(i)[1] + m1b > strap[0]:
            raise BlstashError(f"{NAME}: PMOS column {i} reaches within M1.b of the VDDR strap")
    f.rect("Metal1", nmos.cols[1][0], 0, nmos.cols[1][1], nmos.m1_y(1)[0])
    f.rect("Metal1", pmos.cols[1][0], pmos.m1_y(1)[0], pmos.cols[1][1], strap[1])

    # out1: both right columns, and over to a contact on the left gate in the gap
    gy = (n_top + p_bottom) // 2
    cy0, cy1 = gy - cnt_a // 2, gy + cnt_a // 2
    if cy0 - cnt_e < n_top or cy1 + cnt_e > p_bottom:
        raise BlstashError(f"{NAME}: no room for a gate contact between the rows")
    if max(nmos.m1_y(i)[1] for i in range(3)) + m1b > cy0 - m1e or \
            min(pmos.m1_y(i)[0] for i in range(3)) - m1b < cy1 + m1e:
        raise BlstashError(f"{NAME}: a gate contact between the rows comes within M1.b of a column")
    f.rect("Metal1", nmos.cols[2][0], nmos.m1_y(2)[0], nmos.cols[2][1], pmos.m1_y(2)[1])
    pad = poly_contact(f, nmos.gate_center(0), gy)
    f.rect("Metal1", pad[0], cy0, nmos.cols[2][1], cy1)

    # in1: a contact M1.b right of the out1 column, on a GatPoly stub from the right gate
    g1 = nmos.gates[1]
    if g1[0] - (pad[2] - m1e + cnt_d) < nm("Gat.b"):
        raise BlstashError(f"{NAME}: the in1 stub comes within Gat.b of the out1 contact")
    if cy0 - cnt_d - nm("Gat.d") < n_top or cy1 + cnt_d + nm("Gat.d") > p_bottom:
        raise BlstashError(f"{NAME}: the in1 stub comes within Gat.d of a row")
    ix0 = nmos.cols[2][1] + m1b
    f.rect("Cont", ix0, cy0, ix0 + cnt_a, cy1)
    f.rect("GatPoly", g1[0], cy0 - cnt_d, ix0 + cnt_a + cnt_d, cy1 + cnt_d)
    if reach is None:
        reach = ix0 + PIN_LEN
    if reach < ix0 + cnt_a:
        raise BlstashError(f"{NAME}: in1's Metal1 must reach past its contact")
    in1_box = (ix0, cy0 - m1e, reach, cy1 + m1e)
    if pins[1]:
        f.pin(in1, "Metal1", *in1_box)
    else:
        f.rect("Metal1", *in1_box)

    # out2: a bar M1.b left of the left columns, a Via1 pad wide
    bx1 = nmos.cols[0][0] - m1b
    bx0 = bx1 - template.via1_pad()
    bar = (bx0, nmos.m1_y(0)[0], bx1, pmos.m1_y(0)[1])
    if pins[0]:
        f.pin(out2, "Metal1", *bar)
    else:
        f.rect("Metal1", *bar)
    for row in (nmos, pmos):
        f.rect("Metal1", bx0, row.m1_y(0)[0], row.cols[0][1], row.m1_y(0)[1])
    return {"nmos": nmos, "pmos": pmos, "bar": bar, "in1": in1_box, "p_bottom": p_bottom, "p_top": p_top}


def _supplies(f: Frame, sw, sy: dict, bx: int) -> tuple[int, int, int, int]:
    """In the frame's lower-row orientation: the VDDR strap under the switch with its
    Via1 column to the stripe, the buffers' strap under the VDDV rail, and the contact on
    the gate bar. Returns the contact's Metal1 pad."""
    half, gap, pad = template.RAIL_W // 2, template.strap_gap(), template.via1_pad()
    top = template.row_h() - half - gap
    px0 = template.stripe_x() - pad // 2
    f.rect("Metal1", px0, sy["strap0"], sw.cols[-1][1], sy["strap1"])
    f.rect("Metal1", px0, sy["strap0"], px0 + pad, top)
    template.stripe_vias(f, sy["strap0"], top)
    for i in range(0, len(sw.cols), 2):
        f.rect("Metal1", sw.cols[i][0], sy["strap0"], sw.cols[i][1], sw.m1[i][0][1])
    f.rect("Metal1", sw.cols[-1][0], top - pad, bx, top)

    cx = sw.cols[-1][1] + nm("M1.b") + nm("Cnt.a") // 2
    contact = poly_contact(f, cx, sum(sw.bars[0]) // 2, caps="y")
    if contact[1] < half + gap:
        raise BlstashError(f"{NAME}: the gate bar's contact comes within M1.e of the VSS rail")
    return contact


def layout() -> Canvas:
    cv = Canvas(NAME)
    w = template.frame(cv, SITES)
    H, ROW = template.cell_h(), template.row_h()
    K = template.keepout()
    nw_c = nm("NW.c")
    half, gap, pad = template.RAIL_W // 2, template.strap_gap(), template.via1_pad()
    sy = switch_y()

    # the switch: sources (even columns) in two windows clear of the VDDV rail, drains
    # along the whole finger, into the rail
    x0 = K + nw_c
    sx1 = x0 + row_width(FINGERS)
    cx0 = sx1 - nm("Cnt.c") + nm("M1.b")
    source = [(sy["first"], sy["source_top"]), (H - sy["source_top"], H - sy["first"])]
    drain = [(sy["first"], H - sy["first"])]
    windows = [source if i % 2 == 0 else drain for i in range(FINGERS + 1)]
    sw = fingers(cv, x0, sy["activ0"], H - sy["activ0"], FINGERS, windows,
                 cx0 + nm("Cnt.a") + nm("Cnt.d"))
    if sw.cols[-1][1] + nm("M1.b") != cx0:
        raise BlstashError(f"{NAME}: the gate bar's contact is off its place")

    # island tie: an ntap clear of both PMOS' pSD, under the buffers' VDDR strap
    sd = nm("pSD.c") + nm("pSD.d")
    tap = template.tap_h()
    tx0 = sx1 + sd
    bx0 = tx0 + tap + sd
    rw = row_width(2)
    strap = (ROW - half - gap - pad, ROW - half - gap)
    vddr_x1 = bx0 + rw // 2 + nm("Cnt.a") // 2

    lower, upper = Frame(cv), Frame(cv, height=H)
    gate = _supplies(lower, sw, sy, vddr_x1)
    if _supplies(upper, sw, sy, vddr_x1) != gate:
        raise BlstashError(f"{NAME}: the two halves' gate contacts differ")

    # buffers: SLEEP -> SLEEPB -> GATE below, GATE -> ACKB -> SLEEP_ACK above; the upper
    # pair is mirrored in x so that its GATE input faces the switch
    lo = _pair(Frame(cv, bx0), "GATE", "SLEEPB", "SLEEP", strap, None, (False, True))
    hi = _pair(Frame(cv, bx0 + rw, flip_x=True, height=H), "SLEEP_ACK", "ACKB", "GATE", strap,
               bx0 + rw - gate[0], (True, False))

    # GATE: the driver reaches the lower bar; the acknowledge buffer takes the upper bar,
    # which follows only through the fingers
    lower.rect("Metal1", gate[0], gate[1], bx0 + lo["bar"][2], gate[3])
    if gate[3] <= lo["bar"][1] or gate[1] >= lo["bar"][3]:
        raise BlstashError(f"{NAME}: the GATE bar misses the gate contact's height")
    upper.rect("Metal1", gate[0], gate[1], gate[2], hi["in1"][3])

    cnt_a = nm("Cnt.a")
    tcx, tcy = tx0 + tap // 2, sum(strap) // 2
    act_d = ceil_grid(rules.rule("Act.d") * 1e6 / tap)          # Act.d is an area (um2)
    cv.rect("Activ", tx0, tcy + tap // 2 - max(tap, act_d), tx0 + tap, tcy + tap // 2)
    cv.rect("Cont", tcx - cnt_a // 2, tcy - cnt_a // 2, tcx + cnt_a // 2, tcy + cnt_a // 2)

    # the VDDR island: the switch's full height, and the buffers' PMOS rows with the tie
    nw_e = nm("NW.e")
    if sy["activ0"] - nw_c < template.tap_h() // 2 + nm("NW.f"):
        raise BlstashError(f"{NAME}: the island comes within NW.f of the VSS rail's ptap")
    if bx0 + rw + nw_c > w - K:
        raise BlstashError(f"{NAME}: a buffer PMOS lies less than NW.c inside the island")
    well_lo = lo["p_bottom"] - nw_c
    if tcy + tap // 2 - max(tap, act_d) - nw_e < well_lo or tx0 - nw_e < K:
        raise BlstashError(f"{NAME}: the island's tie lies less than NW.e inside it")
    cv.rect("NWell", K, sy["activ0"] - nw_c, sx1 + nw_c, H - sy["activ0"] + nw_c)
    cv.rect("NWell", K, well_lo, w - K, H - well_lo)

    # The acknowledge buffer's NMOS have their sources on the upper VSS rail, which the
    # strap joins to the lower one in the cell's own metal. It stands M2.b right of the pin
    # bars, so that Metal2 can reach a Via1 anywhere on them.
    bars = max(box[2] for net, _, box in cv.pins if net in ("SLEEP", "SLEEP_ACK"))
    template.vss_strap(cv, bars + nm("M2.b"), w)
    return cv
