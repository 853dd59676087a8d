"""Isolation cells on VDDR: bl_iso_and_x1, Y = A & !ISO (clamps Y to 0 while ISO = 1).

Circuit: an inverter A -> AN and a NOR2 (AN, ISO) -> Y, all on VDDR, PMOS in one VDDR
NWell island kept island_keepout() from both sides.

Layout (lengths in nm, every one from a kit rule or a named choice below):
  lower row (y 0..3780): the NOR2. NMOS VSS|AN|Y|ISO|VSS near the VSS rail, PMOS
    VDDR|AN|-|ISO|Y in the island; Y jogs from the NMOS middle column to the PMOS right
    column; the ISO contact sits between the rows; a Metal1 strap takes the PMOS source
    to the VDDR stripe under the VDDV rail.
  upper row (y 3780..7560): the inverter, PMOS in the island above the VDDV rail, NMOS
    under the top VSS rail; the island's ntap and the PMOS source share a Metal1 strap to
    the stripe; A's contact sits between the rows.
  The AN gate line of the NOR2 runs on GatPoly under the VDDV rail (Metal1 cannot cross
  it) to a contact beside the inverter's output column.
"""
from __future__ import annotations

from .. import rules, template
from ..errors import BlstashError
from ..canvas import Canvas, grid_nm, nm
from ..leaves.mos import contact_ys, mos_row, poly_contact, row_width
from ..netlist import Mos, Netlist

NAME = "bl_iso_and_x1"
SITES = 13     # the least whole number of sites holding two keep-outs and the NOR2 row
# Device widths (design choice): the output stage as the kit's sg13g2_nor2_1 (0.74/1.12),
# the inverter as the first stage of sg13g2_and2_1 (0.64/0.84).
W_N, W_P = 740, 1120
W_N_INV, W_P_INV = 640, 840


def _ceil_grid(v: float) -> int:
    g = grid_nm()
    return int(-(-v // g) * g)


def netlist() -> Netlist:
    return Netlist(
        cell=NAME,
        ports=("A", "ISO", "Y", "VDDR", "VDDV", "VSS"),
        inputs=("A", "ISO"), outputs=("Y",), supplies=("VDDR", "VDDV", "VSS"),
        devices=(
            Mos("MN_AN", "n", "AN", "A", "VSS", "VSS", W_N_INV),
            Mos("MP_AN", "p", "AN", "A", "VDDR", "VDDR", W_P_INV),
            Mos("MN_Y0", "n", "Y", "AN", "VSS", "VSS", W_N),
            Mos("MN_Y1", "n", "Y", "ISO", "VSS", "VSS", W_N),
            Mos("MP_Y0", "p", "net1", "AN", "VDDR", "VDDR", W_P),
            Mos("MP_Y1", "p", "Y", "ISO", "net1", "VDDR", W_P),
        ),
        function={"Y": "(A&!ISO)"},
        power="VDDR",
    )


def layout() -> Canvas:
    cv = Canvas(NAME)
    w = template.frame(cv, SITES)
    H, ROW = template.cell_h(), template.row_h()
    K = template.keepout()
    half_rail = template.RAIL_W // 2
    tap_half = template.tap_h() // 2
    m1a, m1b, m1e = nm("M1.a"), nm("M1.b"), nm("M1.c1")
    gat_c, gat_d, gat_b = nm("Gat.c"), nm("Gat.d"), nm("Gat.b")
    cnt_a, cnt_d, cnt_e = nm("Cnt.a"), nm("Cnt.d"), nm("Cnt.e")
    nw_c, nw_d, nw_e = nm("NW.c"), nm("NW.d"), nm("NW.e")
    psd_c, psd_d = nm("pSD.c"), nm("pSD.d")
    pad = template.via1_pad()

    # ---- lower row: NOR2 --------------------------------------------------------------
    ax0 = K + nw_c                                   # PMOS Activ NW.c inside the island
    yn0 = template.nmos_edge()
    # Y jog over the right VSS column, ISO pin above it, PMOS Cnt.e above the ISO contact
    probe = contact_ys(yn0, W_N)
    n_m1_top = probe[-1][1] + m1e
    jog_y0 = n_m1_top + m1b
    jog_y1 = jog_y0 + m1a
    iso_pin_y0 = jog_y1 + m1b
    iso_cy0 = iso_pin_y0 + m1e
    iso_cy1 = iso_cy0 + cnt_a
    iso_pin_y1 = iso_cy1 + m1e
    yp0 = iso_cy1 + cnt_e
    nmos = mos_row(cv, "n", ax0, yn0, W_N, ["VSS", "Y", "VSS"],
                   gate_ext=(yn0 - gat_c, yn0 + W_N + gat_c))
    # the PMOS row's own gates lie inside the two full gate lines drawn next
    pmos = mos_row(cv, "p", ax0, yp0, W_P, ["VDDR", None, "Y"])
    g_an, g_iso = nmos.gates
    # the ISO gate line joins both rows
    cv.rect("GatPoly", g_iso[0], yn0 - gat_c, g_iso[1], yp0 + W_P + gat_c)
    # VSS columns down into the rail
    n_m1 = nmos.m1_y
    for i in (0, 2):
        cv.rect("Metal1", nmos.cols[i][0], 0, nmos.cols[i][1], n_m1[0])
    # Y: NMOS middle column up to the jog, jog right, PMOS right column (the Y pin)
    cv.rect("Metal1", nmos.cols[1][0], n_m1[0], nmos.cols[1][1], jog_y1)
    cv.rect("Metal1", nmos.cols[1][0], jog_y0, nmos.cols[2][1], jog_y1)
    p_m1 = pmos.m1_y
    # design choice: the Y pin reaches Cnt.c past the PMOS Activ, room for a router's via
    y_x1 = pmos.activ[2] + nm("Cnt.c")
    cv.pin("Y", "Metal1", nmos.cols[2][0], jog_y0, y_x1, p_m1[1])
    # ISO: contact between the rows, moved left off the Y column (Gat.b from the AN line)
    iso_cx0 = g_an[1] + gat_b + cnt_d
    cv.rect("Cont", iso_cx0, iso_cy0, iso_cx0 + cnt_a, iso_cy1)
    cv.rect("GatPoly", iso_cx0 - cnt_d, iso_cy0 - cnt_d, g_iso[1], iso_cy1 + cnt_d)
    iso_x1 = nmos.cols[2][0] - m1b
    cv.pin("ISO", "Metal1", nmos.cols[0][0], iso_pin_y0, iso_x1, iso_pin_y1)
    # VDDR: PMOS left column up to a strap under the VDDV rail, Via1 to the stripe
    strap_y1 = ROW - half_rail - template.strap_gap()
    strap_y0 = strap_y1 - pad
    cv.rect("Metal1", pmos.cols[0][0], p_m1[0], pmos.cols[0][1], strap_y1)
    via = template.stripe_via(cv, (strap_y0 + strap_y1) // 2)
    cv.rect("Metal1", via[0], strap_y0, pmos.cols[0][1], strap_y1)

    # ---- upper row: inverter A -> AN ----------------------------------------------------
    tap_x0 = K + nw_e                                # the island's ntap, NW.e inside it
    tap_x1 = tap_x0 + template.tap_h()
    ux0 = max(tap_x1 + psd_d + psd_c, g_an[1] + gat_d)
    u_strap_y0 = ROW + half_rail + template.strap_gap()
    u_strap_y1 = u_strap_y0 + pad
    # PMOS contacts start an end cap above the strap's lower edge
    uyp0 = u_strap_y0 + m1e - contact_ys(0, W_P_INV)[0][0]
    uyn1 = H - template.nmos_edge()
    uyn0 = uyn1 - W_N_INV
    upm = mos_row(cv, "p", ux0, uyp0, W_P_INV, ["VDDR", "AN"],
                  gate_ext=(uyp0 - gat_c, uyn1 + gat_c))
    unm = mos_row(cv, "n", ux0, uyn0, W_N_INV, ["VSS", "AN"],
                  gate_ext=(uyp0 - gat_c, uyn1 + gat_c))
    # ntap under the strap, as tall upwards as Act.d's area needs
    tcy = (u_strap_y0 + u_strap_y1) // 2
    act_d_nm2 = rules.rule("Act.d") * 1e6            # Act.d is an area (um2)
    tap_top = max(tcy + tap_half, tcy - tap_half + _ceil_grid(act_d_nm2 / template.tap_h()))
    cv.rect("Activ", tap_x0, tcy - tap_half, tap_x1, tap_top)
    tcx = (tap_x0 + tap_x1) // 2
    cv.rect("Cont", tcx - cnt_a // 2, tcy - cnt_a // 2, tcx + cnt_a // 2, tcy + cnt_a // 2)
    uvia = template.stripe_via(cv, tcy)
    cv.rect("Metal1", uvia[0], u_strap_y0, upm.cols[0][1], u_strap_y1)
    # VSS column up into the top rail; AN column joins the PMOS and NMOS outputs
    un_m1, up_m1 = unm.m1_y, upm.m1_y
    cv.rect("Metal1", unm.cols[0][0], un_m1[1], unm.cols[0][1], H)
    cv.rect("Metal1", upm.cols[1][0], up_m1[0], upm.cols[1][1], un_m1[1])
    # AN gate line of the NOR2 from the lower NMOS to a contact above the inverter PMOS
    an_cy0 = uyp0 + W_P_INV + cnt_e
    an_c = poly_contact(cv, (g_an[0] + g_an[1]) // 2, an_cy0 + cnt_a // 2)
    cv.rect("GatPoly", g_an[0], yn0 - gat_c, g_an[1], an_cy0 + cnt_a + cnt_d)
    cv.rect("Metal1", an_c[0], an_c[1], upm.cols[1][1], an_c[3])
    # A: contact between the rows, moved left so its pin keeps M1.b from the AN column
    a_pin_y0 = an_c[3] + m1b
    a_cy0 = a_pin_y0 + m1e
    a_cx1 = upm.cols[1][0] - m1b
    ga = upm.gates[0]
    cv.rect("Cont", a_cx1 - cnt_a, a_cy0, a_cx1, a_cy0 + cnt_a)
    cv.rect("GatPoly", a_cx1 - cnt_a - cnt_d, a_cy0 - cnt_d, ga[1], a_cy0 + cnt_a + cnt_d)
    cv.pin("A", "Metal1", an_c[0], a_pin_y0, a_cx1, a_cy0 + cnt_a + m1e)

    # ---- the VDDR island ------------------------------------------------------------------
    # the arithmetic above should keep these; a change of rule or width that breaks one
    # is an error here, not a DRC surprise later
    if yp0 - nw_c < yn0 + W_N + nw_d:
        raise BlstashError(f"{NAME}: island closer than NW.d to the NOR2 NMOS")
    if max(pmos.activ[2], upm.activ[2]) + nw_c > w - K:
        raise BlstashError(f"{NAME}: a PMOS lies less than NW.c inside the island")
    cv.rect("NWell", K, yp0 - nw_c, w - K, uyp0 + W_P_INV + nw_c)
    return cv
