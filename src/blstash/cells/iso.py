from __future__ import annotations

from .. import rules, template
from ..canvas import Canvas, ceil_grid, nm
from ..errors import BlstashError
from ..leaves.mos import contact_ys, mos_row, poly_contact
from ..netlist import Mos, Netlist

NAME = "bl_iso_and_x1"
# the least whole number of sites that holds two keep-outs and the three-gate PMOS row
SITES = 14
# Device widths (design choice): the NAND2 and the output inverter as sg13g2_and2_1 has
# them, so that Y rises and falls as strongly; the ISO inverter as that NAND2.
W_N_NAND, W_P_NAND = 640, 840
W_N_OUT, W_P_OUT = 740, 1120
W_N_ISO, W_P_ISO = 640, 840
# design choice: pins run this far along Metal1, so that the window where a Via1 pad fits
# (0.91 um) is well over one Metal2 pitch of the kit's tech LEF (0.48 um)
PIN_LEN = 1200

# Liberty: an isolation cell of the switched rows, powered from VDDR while VDDV is off
LIBERTY = {
    "pg_types": {"VDDR": "backup_power", "VDDV": "primary_power", "VSS": "primary_ground"},
    "cell": (("is_isolation_cell", "true"),),
    "pins": {"ISO": (("isolation_cell_enable_pin", "true"),), "A": (("isolation_cell_data_pin", "true"),)},
}


def netlist() -> Netlist:
    # A reaches only the NAND2, whose path to VSS passes the ISOB NMOS: with ISO = 1 no
    # voltage on a floating A opens a path from VDDR
    return Netlist(
        cell=NAME,
        ports=("A", "ISO", "Y", "VDDR", "VDDV", "VSS"),
        inputs=("A", "ISO"), outputs=("Y",), supplies=("VDDR", "VDDV", "VSS"),
        devices=(
            Mos("MN_ISOB", "n", "ISOB", "ISO", "VSS", "VSS", W_N_ISO),
            Mos("MP_ISOB", "p", "ISOB", "ISO", "VDDR", "VDDR", W_P_ISO),
            Mos("MN_YB0", "n", "YB", "A", "net1", "VSS", W_N_NAND),
            Mos("MN_YB1", "n", "net1", "ISOB", "VSS", "VSS", W_N_NAND),
            Mos("MP_YB0", "p", "YB", "A", "VDDR", "VDDR", W_P_NAND),
            Mos("MP_YB1", "p", "YB", "ISOB", "VDDR", "VDDR", W_P_NAND),
            Mos("MN_Y", "n", "Y", "YB", "VSS", "VSS", W_N_OUT),
            Mos("MP_Y", "p", "Y", "YB", "VDDR", "VDDR", W_P_OUT),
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
    m1b, m1e = nm("M1.b"), nm("M1.c1")
    gat_c, gat_d = nm("Gat.c"), nm("Gat.d")
    cnt_a, cnt_d, cnt_e = nm("Cnt.a"), nm("Cnt.d"), nm("Cnt.e")
    nw_c, nw_d, nw_e = nm("NW.c"), nm("NW.d"), nm("NW.e")
    pad = template.via1_pad()

    # lower row: NAND2 (A, ISOB) -> YB, then the output inverter YB -> Y
    ax0 = K + nw_c                                   # PMOS Activ NW.c inside the island
    yn0 = template.nmos_edge()
    n_top = yn0 + max(W_N_NAND, W_N_OUT)
    # the island's NWell keeps NW.d from the NMOS and NW.c round the PMOS
    p_top = n_top + nw_d + nw_c + max(W_P_NAND, W_P_OUT)
    gates_y = (yn0 - gat_c, p_top + gat_c)
    nmos = mos_row(cv, "n", ax0, yn0, [W_N_NAND, W_N_NAND, W_N_OUT],
                   ["YB", None, "VSS", "Y"], gate_ext=gates_y)
    pmos = mos_row(cv, "p", ax0, p_top, [W_P_NAND, W_P_NAND, W_P_OUT],
                   ["VDDR", "YB", "VDDR", "Y"], from_top=True, gate_ext=gates_y)
    g_a, g_isob, g_yb = nmos.gates
    cv.rect("Metal1", nmos.cols[2][0], 0, nmos.cols[2][1], nmos.m1_y(2)[0])

    # VDDR strap under the VDDV rail, over the YB column
    strap_y1 = ROW - half_rail - template.strap_gap()
    strap_y0 = strap_y1 - pad
    if pmos.m1_y(1)[1] + m1b > strap_y0:
        raise BlstashError(f"{NAME}: the YB column reaches within M1.b of the VDDR strap")
    via = template.stripe_via(cv, (strap_y0 + strap_y1) // 2)
    cv.rect("Metal1", via[0], strap_y0, pmos.cols[2][1], strap_y1)
    for i in (0, 2):
        cv.rect("Metal1", pmos.cols[i][0], pmos.m1_y(i)[0], pmos.cols[i][1], strap_y1)

    # YB: NMOS left column and PMOS second column meet on a strap to the contact on the
    # inverter's gate, Cnt.e above the NMOS
    yb_cy0 = n_top + cnt_e
    yb_cy1 = yb_cy0 + cnt_a
    if yb_cy1 + cnt_e > pmos.gate_y[2][0]:
        raise BlstashError(f"{NAME}: no room for the YB gate contact between the rows")
    if max(nmos.m1_y(i)[1] for i in (2, 3)) + m1b > yb_cy0:
        raise BlstashError(f"{NAME}: the YB strap comes within M1.b of the NMOS columns")
    yb_pad = poly_contact(cv, nmos.gate_center(2), (yb_cy0 + yb_cy1) // 2)
    cv.rect("Metal1", nmos.cols[0][0], yb_cy0, yb_pad[2], yb_cy1)
    cv.rect("Metal1", nmos.cols[0][0], nmos.m1_y(0)[0], nmos.cols[0][1], yb_cy1)
    cv.rect("Metal1", pmos.cols[1][0], yb_cy0, pmos.cols[1][1], pmos.m1_y(1)[1])

    # A: contact left of the NMOS, M1.b from the YB column, on a GatPoly stub
    a_cx1 = nmos.cols[0][0] - m1b
    a_cx0 = a_cx1 - cnt_a
    cv.rect("Cont", a_cx0, yb_cy0, a_cx1, yb_cy1)
    cv.rect("GatPoly", a_cx0 - cnt_d, yb_cy0 - cnt_d, g_a[1], yb_cy1 + cnt_d)
    if yb_cy0 - cnt_d - gat_d < nmos.gate_y[0][1]:
        raise BlstashError(f"{NAME}: the A stub comes within Gat.d of the NMOS")
    cv.pin("A", "Metal1", a_cx1 - PIN_LEN, yb_cy0 - m1e, a_cx1, yb_cy1 + m1e)

    # Y: both right columns and a bar M1.b right of the YB contact, with the pin on it
    y_x0 = yb_pad[2] + m1b
    cv.rect("Metal1", y_x0, nmos.m1_y(3)[0], y_x0 + pad, pmos.m1_y(3)[1])
    for row in (nmos, pmos):
        cv.rect("Metal1", row.cols[3][0], row.m1_y(3)[0], y_x0 + pad, row.m1_y(3)[1])
    cv.pin("Y", "Metal1", y_x0, yb_cy0 - m1e, y_x0 + PIN_LEN, yb_cy1 + m1e)

    # upper row: the ISO inverter, beside the ISOB line that rises from the NAND2
    u_strap_y0 = ROW + half_rail + template.strap_gap()
    u_strap_y1 = u_strap_y0 + pad
    ux0 = g_isob[1] + gat_d
    # its ISOB contacts start M1.b above the strap
    uyp0 = u_strap_y1 + m1b + m1e - contact_ys(0, W_P_ISO)[0][0]
    uyn1 = H - template.nmos_edge()
    u_gates_y = (uyp0 - gat_c, uyn1 + gat_c)
    upm = mos_row(cv, "p", ux0, uyp0, W_P_ISO, ["ISOB", "VDDR"], gate_ext=u_gates_y)
    unm = mos_row(cv, "n", ux0, uyn1, W_N_ISO, ["ISOB", "VSS"], from_top=True,
                  gate_ext=u_gates_y)
    cv.rect("Metal1", unm.cols[1][0], unm.m1_y(1)[1], unm.cols[1][1], H)
    cv.rect("Metal1", upm.cols[0][0], upm.m1_y(0)[0], upm.cols[0][1], unm.m1_y(0)[1])

    # island tie: ntap under the upper strap, as tall upwards as Act.d's area needs
    tap_x0 = K + nw_e
    tap_x1 = tap_x0 + template.tap_h()
    tcy = (u_strap_y0 + u_strap_y1) // 2
    act_d_nm2 = rules.rule("Act.d") * 1e6            # Act.d is an area (um2)
    tap_top = max(tcy + tap_half, tcy - tap_half + ceil_grid(act_d_nm2 / template.tap_h()))
    cv.rect("Activ", tap_x0, tcy - tap_half, tap_x1, tap_top)
    tcx = (tap_x0 + tap_x1) // 2
    cv.rect("Cont", tcx - cnt_a // 2, tcy - cnt_a // 2, tcx + cnt_a // 2, tcy + cnt_a // 2)
    uvia = template.stripe_via(cv, tcy)
    cv.rect("Metal1", uvia[0], u_strap_y0, upm.cols[1][1], u_strap_y1)
    cv.rect("Metal1", upm.cols[1][0], u_strap_y0, upm.cols[1][1], upm.m1_y(1)[1])

    # ISOB line from the NAND2 up past the inverter's PMOS, Cnt.e above it
    u_p_top = upm.activ[3]
    isob_cy0 = u_p_top + cnt_e
    isob_cy1 = isob_cy0 + cnt_a
    isob_pad = poly_contact(cv, nmos.gate_center(1), (isob_cy0 + isob_cy1) // 2)
    cv.rect("GatPoly", g_isob[0], gates_y[0], g_isob[1], isob_cy1 + cnt_d)
    cv.rect("Metal1", isob_pad[0], isob_cy0, upm.cols[0][1], isob_cy1)

    # ISO: contact right of the ISOB column, on a pad that takes in the inverter's gate
    iso_cx0 = upm.cols[0][1] + m1b
    g_iso = upm.gates[0]
    if iso_cx0 - cnt_d > g_iso[0]:
        raise BlstashError(f"{NAME}: the ISO contact's GatPoly pad misses the gate")
    cv.rect("Cont", iso_cx0, isob_cy0, iso_cx0 + cnt_a, isob_cy1)
    cv.rect("GatPoly", g_iso[0], isob_cy0 - cnt_d, iso_cx0 + cnt_a + cnt_d, isob_cy1 + cnt_d)
    cv.pin("ISO", "Metal1", iso_cx0, isob_cy0 - m1e, iso_cx0 + PIN_LEN, isob_cy1 + m1e)

    # the VDDR island over both PMOS rows
    island_x1 = w - K
    if max(pmos.activ[2], upm.activ[2]) + nw_c > island_x1:
        raise BlstashError(f"{NAME}: a PMOS lies less than NW.c inside the island")
    cv.rect("NWell", K, pmos.activ[1] - nw_c, island_x1, u_p_top + nw_c)
    return cv
