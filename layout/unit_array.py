#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# unit_array.py: drawn delay line, tap buffers and sampler
# ------------------------------------------------------------------------------
import argparse
import math
import os
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (W, L in um)
# ------------------------------------------------------------------------------
SIZES = {
    "cell_pair":    (2.50, 0.15),   # nfet_01v8_lvt input pair
    "cell_latch":   (2.00, 0.15),   # pfet_01v8 cross-coupled latch
    "cell_starve":  (6.00, 0.35),   # pfet_01v8_lvt starving devices on vc
    "tap_in_n":     (0.42, 0.15),   # tap buffer, both phases
    "tap_in_p":     (0.55, 0.15),
    "tap_out_n":    (0.64, 0.15),   # tap buffer, used phase into the D pin
    "tap_out_p":    (1.26, 0.15),
    "driver_n":     (1.00, 0.15),   # single-ended to differential inverters
    "driver_p":     (2.00, 0.15),
}

CELLS = 18                  # driver cell, 16 line cells, end dummy
SITE = 0.46
PITCH = 18 * SITE           # the flip-flop, a tap and a fill; widened by pitch()
ROW = 2.72
KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT = "sky130_fd_sc_hd__"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}

CONTACT = 0.17
CONTACT_PITCH = 0.34
COLUMN = 0.29               # source or drain strip beside one gate
SHARED = 0.34               # source strip between two gates
STRIP = 0.115               # half width of a li strip over a contact column
FINGER_MAX = 5.0            # tallest finger of a starving device
LVT_GAP = 0.50              # latch to starving diffusion, room for the LVTN edge


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Pen:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def contacts(self, x, y1, y2):
        """A column of licons over diffusion from y1 to y2, with its li strip."""
        count = max(1, int((y2 - y1 - 0.12 - CONTACT) / CONTACT_PITCH) + 1)
        start = (y1 + y2) / 2 - ((count - 1) * CONTACT_PITCH) / 2
        for n in range(count):
            self.square("licon", x, start + n * CONTACT_PITCH, CONTACT / 2)
        self.box("li", x - STRIP, start - 0.165, x + STRIP, start + (count - 1) * CONTACT_PITCH + 0.165)

    def poly_contact(self, x, y):
        self.square("poly", x, y, 0.185)
        self.square("licon", x, y, CONTACT / 2)
        self.square("npc", x, y, 0.185)
        self.box("li", x - 0.085, y - 0.175, x + 0.085, y + 0.175)

    def up(self, x, y, top, li=True):
        """Contacts from li up to metal top (1, 2 or 3) at one point."""
        self.square("mcon", x, y, CONTACT / 2)
        if li:
            self.square("li", x, y, STRIP)
        self.square("met1", x, y, 0.16)
        if top >= 2:
            self.square("via", x, y, 0.075)
            self.square("met2", x, y, 0.16)
        if top >= 3:
            self.square("via2", x, y, 0.10)
            self.square("met2", x, y, 0.185)
            self.square("met3", x, y, 0.185)

    def via2(self, x, y):
        self.square("via2", x, y, 0.10)
        self.square("met2", x, y, 0.185)
        self.square("met3", x, y, 0.185)

    def drop(self, x, y1, y2):
        """A met2 drop between two met3 bars, with a via2 at each end."""
        self.via2(x, y1)
        self.box("met2", x - 0.10, min(y1, y2), x + 0.10, max(y1, y2))
        self.via2(x, y2)

    def rail(self, y, x1, x2):
        self.box("met1", x1, y - 0.24, x2, y + 0.24)

    def tap(self, kind, x1, x2, y):
        """A tap strip under a rail, tied to the rail through li and mcons."""
        self.box("tap", x1, y - 0.205, x2, y + 0.205)
        self.box(kind, x1 - 0.125, y - 0.33, x2 + 0.125, y + 0.33)
        self.box("li", x1, y - 0.15, x2, y + 0.15)
        x = x1 + 0.205
        while x + 0.205 <= x2 + 1e-9:
            self.square("licon", x, y, CONTACT / 2)
            self.square("mcon", x, y, CONTACT / 2)
            x += 0.48


def device(pen, x, y1, y2, parts, implant):
    """Diffusion from y1 to y2 laid left to right as contact columns and gates.

    parts holds ("c", width) or ("g", length). Returns the contact columns'
    centres and the gates' (left, right) edges.
    """
    columns, gates, cursor = [], [], x
    for kind, width in parts:
        if kind == "c":
            pen.contacts(cursor + width / 2, y1, y2)
            columns.append(cursor + width / 2)
        else:
            pen.box("poly", cursor, y1 - 0.13, cursor + width, y2 + 0.13)
            gates.append((cursor, cursor + width))
        cursor += width
    pen.box("diff", x, y1, cursor, y2)
    pen.box(implant, x - 0.125, y1 - 0.125, cursor + 0.125, y2 + 0.125)
    return columns, gates, cursor


def single(length):
    return [("c", COLUMN), ("g", length), ("c", COLUMN)]


# ------------------------------------------------------------------------------
# Lee-Kim cell (local origin on the vss rail)
# ------------------------------------------------------------------------------
def starve_fingers():
    return 2 * math.ceil(SIZES["cell_starve"][0] / (2 * FINGER_MAX))


def pitch():
    """The least whole number of sites, 18 or more, that holds one cell."""
    _, l_pair = SIZES["cell_pair"]
    _, l_latch = SIZES["cell_latch"]
    _, l_starve = SIZES["cell_starve"]
    fingers = starve_fingers()
    starving = 2 * COLUMN + fingers * l_starve + (fingers - 1) * SHARED
    width = 1.00 + l_pair + 2 * l_latch + 2 * starving + 2 * LVT_GAP + 0.27 + 5 * COLUMN
    return round(SITE * max(18, math.ceil((width + 0.20) / SITE)), 2)


def lk_geometry():
    w_pair, l_pair = SIZES["cell_pair"]
    w_latch, _ = SIZES["cell_latch"]
    w_starve, _ = SIZES["cell_starve"]
    g = {"pad_x": 0.40, "y_m": 0.75, "y_q": 1.25, "y_p": 1.75, "n_bottom": 2.10}
    g["n_top"] = g["n_bottom"] + max(w_pair, SIZES["driver_n"][0])
    g["y_a"] = g["n_top"] + 0.30
    g["y_b"] = g["y_a"] + 0.90
    g["p_bottom"] = g["y_b"] + 0.40
    g["p_top"] = g["p_bottom"] + max(w_latch, w_starve / starve_fingers(), SIZES["driver_p"][0])
    g["y_vc"] = g["p_top"] + 0.36
    g["y_vdd"] = g["y_vc"] + 0.80
    g["x_om"] = 1.00 + COLUMN + l_pair + COLUMN / 2
    return g


def draw_lk(layout):
    cell = layout.create_cell("unit_array_lk")
    pen, g = Pen(layout, cell), lk_geometry()
    w_pair, l_pair = SIZES["cell_pair"]
    w_latch, l_latch = SIZES["cell_latch"]
    w_starve, l_starve = SIZES["cell_starve"]
    n_bottom, n_top, p_bottom, p_top = g["n_bottom"], g["n_top"], g["p_bottom"], g["p_top"]
    y_a, y_b, y_m, y_q, y_p = g["y_a"], g["y_b"], g["y_m"], g["y_q"], g["y_p"]
    y_vc, y_vdd, pad_x = g["y_vc"], g["y_vdd"], g["pad_x"]

    pair_top, latch_bottom, latch_top = n_bottom + w_pair, p_bottom, p_bottom + w_latch

    # input pair
    (n1_vss, x_om), ((g1_left, g1_right),), _ = device(pen, 1.00, n_bottom, pair_top, single(l_pair), "nsdm")

    # latch and starving devices
    p3_left = x_om - COLUMN / 2
    (_, p3_source), ((g3_left, g3_right),), p3_right = device(pen, p3_left, latch_bottom, latch_top, single(l_latch), "psdm")
    # Each starving device is drawn as an even number of fingers, so that its
    # drain lies on both outer columns and a wide device keeps to the row.
    fingers = starve_fingers()
    starve_bottom, starve_top = p_bottom, p_bottom + w_starve / fingers
    parts = [("c", COLUMN)]
    for finger in range(fingers):
        parts += [("g", l_starve), ("c", COLUMN if finger == fingers - 1 else SHARED)]
    starving, x = [], p3_right + LVT_GAP
    for gap in (0.27, LVT_GAP):
        columns, gates, right = device(pen, x, starve_bottom, starve_top, parts, "psdm")
        starving.append((columns[0::2], columns[1::2], gates, x, right))
        x = right + gap
    (p4_source, x_op), ((g4_left, g4_right),), p4_right = device(pen, x, latch_bottom, latch_top, single(l_latch), "psdm")
    (n2_vss, _), ((g2_left, g2_right),), n2_right = device(pen, x_op - 1.5 * COLUMN - l_pair, n_bottom, pair_top, single(l_pair), "nsdm")
    if n2_right > PITCH + 0.10:
        raise SystemExit(f"the cell reaches {n2_right:.2f} um, into the next cell at a pitch of {PITCH} um")

    pen.box("psdm", p3_left - 0.125, p_bottom - 0.125, p4_right + 0.125, max(latch_top, starve_top) + 0.125)

    # drain fingers tied below the diffusion, sources up to the vdd rail
    y_tie = starve_bottom - 0.30
    for drains, supplies, _, _, _ in starving:
        for column in drains:
            pen.box("li", column - STRIP, y_tie - 0.085, column + STRIP, starve_top - 0.06)
        pen.box("li", drains[0] - STRIP, y_tie - 0.085, drains[-1] + STRIP, y_tie + 0.085)
        for column in supplies:
            pen.box("li", column - STRIP, starve_bottom + 0.06, column + STRIP, y_vdd)
    left_drain, right_drain = starving[0][0][0], starving[1][0][-1]

    # starving drains to the latch sources
    for left, right in ((p3_source, left_drain), (right_drain, p4_source)):
        pen.box("li", left - STRIP, p_bottom + 0.06, right + STRIP, min(starve_top, latch_top) - 0.06)

    # output strips, from the latch down past the vss rail into the tap buffer
    tap_pad = -(TAP["y_vss"] - TAP["y_in"])
    for x in (x_om, x_op):
        pen.box("li", x - STRIP, tap_pad, x + STRIP, latch_top - 0.06)

    # cross-coupled gates through the channel
    # A latch shorter than 0.35 um keeps its contact pads where a 0.35 um
    # gate puts them, clear of the output strips, on a poly bridge.
    reach = max(l_latch, 0.35) - l_latch
    pad_a, pad_b = g3_right + 0.03 + reach, g4_left - 0.03 - reach
    pen.box("poly", g3_left, y_a, g3_right, latch_bottom)
    pen.box("poly", g3_left, y_a - 0.185, pad_a, y_a + 0.185)
    pen.poly_contact(pad_a, y_a)
    pen.box("poly", g4_left, y_b, g4_right, latch_bottom)
    pen.box("poly", pad_b, y_b - 0.185, g4_right, y_b + 0.185)
    pen.poly_contact(pad_b, y_b)
    pen.up(pad_a, y_a, 1)
    pen.up(x_op, y_a, 1)
    pen.box("met1", pad_a, y_a - 0.16, x_op, y_a + 0.16)
    pen.up(x_om, y_b, 1)
    pen.up(pad_b, y_b, 1)
    pen.box("met1", x_om, y_b - 0.16, pad_b, y_b + 0.16)

    # inp gate, brought left to a pad at the cell's edge
    pen.box("poly", g1_left, y_p - 0.10, g1_right, n_bottom)
    pen.box("poly", pad_x, y_p - 0.10, g1_right, y_p + 0.10)
    pen.poly_contact(pad_x, y_p)
    pen.up(pad_x, y_p, 1)

    # inm gate, reached from the cell's edge in met1 one level above the
    # outgoing m track, so that the two never run over each other
    pad_m = g2_left - 0.68
    pen.box("poly", g2_left, y_q - 0.10, g2_right, n_bottom)
    pen.box("poly", pad_m, y_q - 0.10, g2_right, y_q + 0.10)
    pen.poly_contact(pad_m, y_q)
    pen.up(pad_m, y_q, 1)
    pen.box("met1", pad_x - 0.07, y_m, pad_x + 0.07, y_q)
    pen.box("met1", pad_x - 0.07, y_q - 0.07, pad_m, y_q + 0.07)

    # outputs to the next cell, one pitch on
    pen.up(x_op, y_p, 1)
    pen.box("met1", x_op, y_p - 0.07, PITCH + pad_x, y_p + 0.07)
    pen.up(x_om, y_m, 1)
    pen.box("met1", x_om, y_m - 0.07, PITCH + pad_x + 0.07, y_m + 0.07)

    # sources of the pair to the vss rail
    for x in (n1_vss, n2_vss):
        pen.box("li", x - STRIP, 0, x + STRIP, pair_top - 0.06)
        pen.up(x, 0, 1)

    # vc on both starving gates
    vc_x = left_drain
    last_gate = starving[1][2][-1][1]
    pen.box("poly", vc_x - 0.185, y_vc - 0.155, last_gate, y_vc + 0.045)
    for _, _, gates, _, _ in starving:
        for left, right in gates:
            pen.box("poly", left, starve_top, right, y_vc)
    pen.poly_contact(vc_x, y_vc)
    pen.up(vc_x, y_vc, 1)
    pen.box("met1", 0, y_vc - 0.16, PITCH, y_vc + 0.16)

    # supply
    pen.rail(0, 0, PITCH)
    pen.rail(y_vdd, 0, PITCH)
    pen.tap("nsdm", 0, PITCH, y_vdd)
    pen.tap("psdm", x_om + 0.45, x_om + 1.45, 0)
    pen.box("nwell", 0, p_bottom - 0.28, PITCH, y_vdd + 0.48)
    pen.box("lvtn", 1.00 - 0.18, n_bottom - 0.18, n2_right + 0.18, pair_top + 0.18)
    pen.box("lvtn", starving[0][3] - 0.18, starve_bottom - 0.18, starving[1][4] + 0.18, starve_top + 0.18)
    g.update(x_op=x_op, x_om=x_om, vss_x=(n1_vss, n2_vss))
    return cell, g


# ------------------------------------------------------------------------------
# Tap buffer (local origin on the VPWR rail it shares with the flip-flops)
# ------------------------------------------------------------------------------
def tap_geometry():
    w_in_n, _ = SIZES["tap_in_n"]
    w_in_p, _ = SIZES["tap_in_p"]
    w_out_n, _ = SIZES["tap_out_n"]
    w_out_p, _ = SIZES["tap_out_p"]
    g = {"p_bottom": 0.75}
    g["p_top"] = g["p_bottom"] + max(w_in_p, w_out_p)
    g["y_a"] = g["p_top"] + 0.30
    g["n_bottom"] = g["y_a"] + 0.34
    g["n_top"] = g["n_bottom"] + max(w_in_n, w_out_n)
    g["y_in"] = g["n_top"] + 0.35
    g["y_vss"] = g["y_in"] + 0.90
    g["y_jog"] = 0.40
    return g


TAP = tap_geometry()


def inverter(pen, gate_x, length, w_n, w_p, drain_left, shared=()):
    """One inverter: n from the tap's n row, p from its p row, drains joined."""
    x = gate_x - length / 2 - COLUMN
    (left_n, right_n), _, _ = device(pen, x, TAP["n_bottom"], TAP["n_bottom"] + w_n, single(length), "nsdm")
    (left_p, right_p), _, _ = device(pen, x, TAP["p_bottom"], TAP["p_bottom"] + w_p, single(length), "psdm")
    pen.box("poly", gate_x - length / 2, TAP["p_bottom"] + w_p, gate_x + length / 2, TAP["n_bottom"])
    drain, source = (left_n, right_n) if drain_left else (right_n, left_n)
    pen.box("li", drain - STRIP, TAP["p_bottom"] + 0.06, drain + STRIP, TAP["n_bottom"] + w_n - 0.06)
    # a source under the cell's own vss contact joins it in li
    pen.box("li", source - STRIP, TAP["n_bottom"] + 0.06, source + STRIP, TAP["y_vss"])
    if all(abs(source - x) > 0.40 for x in shared):
        pen.up(source, TAP["y_vss"], 1)
    pen.box("li", source - STRIP, -0.085, source + STRIP, TAP["p_bottom"] + w_p - 0.06)
    return drain


def draw_tap(layout, lk):
    cell = layout.create_cell("unit_array_tap")
    pen, g = Pen(layout, cell), TAP
    w_in_n, l_in = SIZES["tap_in_n"]
    w_in_p, _ = SIZES["tap_in_p"]
    w_out_n, l_out = SIZES["tap_out_n"]
    w_out_p, _ = SIZES["tap_out_p"]

    # one small inverter on each phase
    for pad_x, offset, drain_left in ((lk["x_om"], -0.20, False), (lk["x_op"], 0.20, True)):
        gate_x = pad_x + offset
        drain = inverter(pen, gate_x, l_in, w_in_n, w_in_p, drain_left, lk["vss_x"])
        pen.box("poly", gate_x - l_in / 2, g["n_bottom"] + min(w_in_n, w_out_n), gate_x + l_in / 2, g["y_in"])
        pen.poly_contact(pad_x, g["y_in"])
        if drain_left:
            a_x = drain

    # output inverter on the p phase
    out_gate = (lk["x_om"] + lk["x_op"]) / 2
    out_x = inverter(pen, out_gate, l_out, w_out_n, w_out_p, True, lk["vss_x"])
    # its gate contact sits beyond the source strips, which reach into the channel
    pad_x = out_gate + 0.60
    pen.box("poly", out_gate - l_out / 2, g["y_a"] - 0.10, pad_x, g["y_a"] + 0.10)
    pen.poly_contact(pad_x, g["y_a"])
    pen.box("li", pad_x, g["y_a"] - 0.085, a_x, g["y_a"] + 0.085)

    # tap wire: up to met2, jog, then down to the D pin
    d_x = SITE + FF_D[0]
    pen.up(out_x, g["y_a"], 2)
    pen.box("met2", out_x - 0.10, g["y_jog"] - 0.10, out_x + 0.10, g["y_a"])
    pen.box("met2", d_x - 0.10, g["y_jog"] - 0.10, out_x + 0.10, g["y_jog"] + 0.10)
    pen.box("met2", d_x - 0.10, -ROW + FF_D[1], d_x + 0.10, g["y_jog"] + 0.10)
    pen.square("met2", d_x, -ROW + FF_D[1], 0.16)

    # n well over the p row, joined to the flip-flops' well below
    tie_x = lk["x_om"] + 1.40
    pen.box("nwell", -0.19, -0.30, PITCH + 0.19, g["p_top"] + 0.18)
    pen.box("tap", tie_x - 0.50, 0.95, tie_x + 0.50, 1.36)
    pen.box("nsdm", tie_x - 0.625, 0.825, tie_x + 0.625, 1.485)
    pen.box("li", tie_x - 0.15, -0.085, tie_x + 0.15, 1.28)
    for x in (tie_x - 0.25, tie_x + 0.25):
        pen.square("licon", x, 1.155, CONTACT / 2)
    pen.box("li", tie_x - 0.50, 1.07, tie_x + 0.50, 1.24)
    return cell


# ------------------------------------------------------------------------------
# Driver inverters (left of the driver cell, in the cells' rows)
# ------------------------------------------------------------------------------
def draw_driver(pen, lk):
    w_n, length = SIZES["driver_n"]
    w_p, _ = SIZES["driver_p"]
    n_bottom, p_bottom = lk["n_bottom"], lk["p_bottom"]
    n_top, p_top = n_bottom + w_n, p_bottom + w_p
    y_in, y_link = n_top + 0.55, p_bottom - 0.60
    drains, gates = {}, {}
    pen.box("nsdm", -4.20 - 0.49, n_bottom - 0.125, -1.80 + 0.49, n_top + 0.125)
    pen.box("psdm", -4.20 - 0.49, p_bottom - 0.125, -1.80 + 0.49, p_top + 0.125)
    for name, gate_x in (("mi", -4.20), ("ni", -3.00), ("pi", -1.80)):
        x = gate_x - length / 2 - COLUMN
        (source, drain), _, _ = device(pen, x, n_bottom, n_top, single(length), "nsdm")
        device(pen, x, p_bottom, p_top, single(length), "psdm")
        pen.box("poly", gate_x - length / 2, n_top, gate_x + length / 2, p_bottom)
        pen.box("li", drain - STRIP, n_bottom + 0.06, drain + STRIP, p_top - 0.06)
        pen.box("li", source - STRIP, 0, source + STRIP, n_top - 0.06)
        pen.up(source, 0, 1)
        pen.box("li", source - STRIP, p_bottom + 0.06, source + STRIP, lk["y_vdd"])
        drains[name], gates[name] = drain, gate_x

    # line_in on the first two gates
    for name in ("mi", "ni"):
        pen.poly_contact(gates[name] - 0.20, y_in)
        pen.up(gates[name] - 0.20, y_in, 1)
    pen.box("met1", -5.40, y_in - 0.16, gates["ni"] - 0.04, y_in + 0.16)

    # ni into the third
    pen.poly_contact(gates["pi"] - 0.20, y_link)
    pen.box("li", drains["ni"], y_link - 0.085, gates["pi"] - 0.20, y_link + 0.085)

    # pi and mi into the driver cell's pads
    for name, y in (("pi", lk["y_p"]), ("mi", lk["y_m"])):
        pen.box("li", drains[name] - STRIP, y - 0.16, drains[name] + STRIP, n_bottom + 0.10)
        pen.up(drains[name], y, 1)
        pen.box("met1", drains[name], y - 0.16, lk["pad_x"], y + 0.16)

    pen.tap("psdm", -5.80, -4.90, 0)
    pen.tap("nsdm", -5.80, 0, lk["y_vdd"])
    return -5.30, y_in


# ------------------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------------------
FF_CLK, FF_D, FF_Q = (0.265, 1.30), (1.51, 1.00), (7.19, 1.155)
LEAF_A, LEAF_X = (0.605, 1.035), (1.555, 1.34)
ROOT_A, ROOT_X = (0.245, 1.02), (4.245, 1.20)


def kit_cells(layout):
    kit = db.Layout()
    kit.read(str(Path(os.environ["PDK_ROOT"]) / KIT_GDS))
    found = {}
    for name in ("dfxtp_1", "clkbuf_8", "clkbuf_2", "tapvpwrvgnd_1", "fill_1"):
        cell = layout.create_cell(KIT + name)
        cell.copy_tree(kit.cell(KIT + name))
        found[name] = cell
    return found


def place(top, cell, x, y, flipped=False):
    turn = db.DTrans(db.DTrans.M0, x, y) if flipped else db.DTrans(x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), turn))


def clock_buffer(top, pen, cell, site, pin, bar_y):
    """Places a flipped kit clock buffer at a site and takes its output on
    met2 to a met3 bar at bar_y. Returns its origin and output pin."""
    x0 = site * SITE
    place(top, cell, x0, 0, True)
    out_x, out_y = x0 + pin[0], -pin[1]
    pen.up(out_x, out_y, 2, li=False)
    pen.box("met2", out_x - 0.10, min(out_y, bar_y), out_x + 0.10, max(out_y, bar_y))
    pen.via2(out_x, bar_y)
    return x0, out_x, out_y


def fill_row(top, kit, taken, y, flipped):
    """Fill every free site of a row, with a tap at the start of every pitch."""
    for site in range(round(CELLS * PITCH / SITE)):
        if site in taken:
            continue
        name = "tapvpwrvgnd_1" if site % round(PITCH / SITE) == 0 else "fill_1"
        place(top, kit[name], site * SITE, y, flipped)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def build():
    global PITCH
    PITCH = pitch()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    pen = Pen(layout, top)
    kit = kit_cells(layout)
    lk_cell, lk = draw_lk(layout)
    tap_cell = draw_tap(layout, lk)

    y_tap = ROW
    y_lk = y_tap + TAP["y_vss"]
    y_vdd = y_lk + lk["y_vdd"]
    width = CELLS * PITCH
    cells_per_pitch = round(PITCH / SITE)

    # cells and tap buffers, all drawn alike
    for column in range(CELLS):
        place(top, lk_cell, column * PITCH, y_lk)
        place(top, tap_cell, column * PITCH, y_tap)

    # driver inverters
    driver = Pen(layout, layout.create_cell("unit_array_driver"))
    line_x, line_y = draw_driver(driver, lk)
    place(top, driver.cell, 0, y_lk)
    pen.rail(y_lk, -6.20, 0)
    pen.rail(y_vdd, -6.20, 0)
    pen.box("nwell", -6.20, y_lk + lk["p_bottom"] - 0.28, 0, y_vdd + 0.48)

    # flip-flops under the sixteen line cells
    taken = set()
    for bit in range(16):
        x = (bit + 1) * PITCH + SITE
        place(top, kit["dfxtp_1"], x, 0)
        first = (bit + 1) * cells_per_pitch + 1
        taken |= set(range(first, first + 16))
        pen.up(x + FF_CLK[0], FF_CLK[1], 2, li=False)
        pen.up(x + FF_D[0], FF_D[1], 2, li=False)
        pen.up(x + FF_Q[0], FF_Q[1], 1, li=False)
        pen.label("met1", f"q{bit}", x + FF_Q[0], FF_Q[1])
        pen.label("met2", f"d{bit}", x + FF_D[0], FF_D[1] + 0.50)
    fill_row(top, kit, taken, 0, False)

    # sclk tree: root, four leaves of four flip-flops, equal branches throughout
    clk_x = [(bit + 1) * PITCH + SITE + FF_CLK[0] for bit in range(16)]
    y_leaf_bar, y_clk_bar = 0.55, FF_CLK[1]
    taken, leaf_a = set(), []
    for leaf in range(4):
        first = clk_x[4 * leaf]
        centre = first + 1.5 * PITCH
        site = round((centre - LEAF_X[0]) / SITE)
        taken |= set(range(site, site + 4))
        x0, out_x, out_y = clock_buffer(top, pen, kit["clkbuf_2"], site, LEAF_X, y_leaf_bar)
        pen.label("met2", f"clk_leaf{leaf}", out_x, out_y + 0.60)
        pen.box("met3", min(out_x, first + 0.5 * PITCH), y_leaf_bar - 0.17, first + 2.5 * PITCH, y_leaf_bar + 0.17)
        for branch in (first + 0.5 * PITCH, first + 2.5 * PITCH):
            pen.drop(branch, y_leaf_bar, y_clk_bar)
            pen.box("met3", branch - 0.5 * PITCH, y_clk_bar - 0.17, branch + 0.5 * PITCH, y_clk_bar + 0.17)
            for end in (branch - 0.5 * PITCH, branch + 0.5 * PITCH):
                pen.via2(end, y_clk_bar)
        a_x = x0 + LEAF_A[0]
        pen.up(a_x, -LEAF_A[1], 2, li=False)
        leaf_a.append(a_x)

    y_root_bar, y_leaf_feed = -4.35, -3.55
    centre = (leaf_a[0] + leaf_a[3]) / 2
    site = round((centre - ROOT_X[0]) / SITE)
    taken |= set(range(site, site + 11))
    x0, root_x, root_y = clock_buffer(top, pen, kit["clkbuf_8"], site, ROOT_X, y_root_bar)
    left, right = (leaf_a[0] + leaf_a[1]) / 2, (leaf_a[2] + leaf_a[3]) / 2
    pen.box("met3", min(left, root_x), y_root_bar - 0.17, max(right, root_x), y_root_bar + 0.17)
    for branch, pair in ((left, leaf_a[:2]), (right, leaf_a[2:])):
        pen.drop(branch, y_root_bar, y_leaf_feed)
        pen.box("met3", pair[0], y_leaf_feed - 0.17, pair[1], y_leaf_feed + 0.17)
        for a_x in pair:
            pen.via2(a_x, y_leaf_feed)
            pen.box("met2", a_x - 0.10, y_leaf_feed, a_x + 0.10, -LEAF_A[1])
    sclk_x, sclk_y = x0 + ROOT_A[0], -ROOT_A[1]
    pen.up(sclk_x, sclk_y, 1, li=False)
    pen.label("met1", "sclk", sclk_x, sclk_y)
    fill_row(top, kit, taken, 0, True)

    # supply rails and straps at the far end
    end = width + 2.40
    for y in (-ROW, 0, ROW, y_lk, y_vdd):
        pen.rail(y, 0, end)
    pen.box("nwell", width, y_lk + lk["p_bottom"] - 0.28, width + 0.40, y_vdd + 0.48)
    for x, rails in ((width + 0.70, (-ROW, ROW, y_vdd)), (width + 1.70, (0, y_lk))):
        pen.box("met2", x - 0.35, min(rails) - 0.24, x + 0.35, max(rails) + 0.24)
        for y in rails:
            for dx in (-0.16, 0.16):
                pen.square("via", x + dx, y, 0.075)

    # ports and probed nets
    pen.label("met1", "line_in", line_x, y_lk + line_y)
    pen.label("met1", "vc", 0.30, y_lk + lk["y_vc"])
    pen.label("met1", "vdd", -5.80, y_vdd)
    pen.label("met1", "vss", -5.80, y_lk)
    probe_y = y_lk + (lk["n_top"] + lk["p_bottom"]) / 2
    pen.label("li", "pd", lk["x_op"], probe_y)
    pen.label("li", "p16", 16 * PITCH + lk["x_op"], probe_y)
    return layout, top


# ------------------------------------------------------------------------------
# Picture
# ------------------------------------------------------------------------------
def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    props = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if props.exists():
        view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), 1600, 360)


def main():
    parser = argparse.ArgumentParser(description="draw the Kahlin unit array")
    parser.add_argument("--gds", default="build/gds/unit_array.gds")
    parser.add_argument("--png", help="also write a picture of the array")
    args = parser.parse_args()
    layout, top = build()
    gds = Path(args.gds)
    gds.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(gds), options)
    box = top.dbbox()
    print(f"unit_array: {box.width():.2f} x {box.height():.2f} um, pitch {PITCH} um, {CELLS} cells")
    if args.png:
        picture(gds, args.png)


if __name__ == "__main__":
    main()
