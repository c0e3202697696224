#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# unit_array.py: drawn delay line, tap buffers and sampler
# ------------------------------------------------------------------------------
import argparse
import os
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Device sizes (W, L in um)
# ------------------------------------------------------------------------------
SIZES = {
    "cell_pair":    (2.00, 0.15),   # nfet_01v8_lvt input pair
    "cell_latch":   (2.50, 0.15),   # pfet_01v8 cross-coupled latch
    "cell_starve":  (25.0, 0.35),   # pfet_01v8_lvt starving devices on vc
    "tap_in_n":     (0.42, 0.15),   # tap buffer, both phases
    "tap_in_p":     (0.55, 0.15),
    "tap_out_n":    (0.64, 0.15),   # tap buffer, used phase into the D pin
    "tap_out_p":    (1.26, 0.15),
    "driver_n":     (1.00, 0.15),   # single-ended to differential inverters
    "driver_p":     (2.00, 0.15),
}

CELLS = 18                  # driver cell, 16 line cells, end dummy
SITE = 0.46
PITCH = 18 * SITE           # one flip-flop, a tap and a fill under each cell
ROW = 2.72
FF_SITE = 10                # flip-flop origin in sites from its column, D pin under the tap buffer
LIFT = 1.10                 # the cells' vss rail above the flip-flops' own, clear of its contacts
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
STARVE_FINGERS = 4          # fingers of each starving device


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
# ------------------------------------------------------------------------------
# Cell geometry (local origin on the vss rail at the cell's left edge)
# ------------------------------------------------------------------------------
# The outputs run to the next cell under the pair, p on met2 (track B) and m
# on met3 (track X, then Y), where they meet the next cell's gate pads and
# the tap buffer's without any drop. Above the pair sit the latch and the
# starving band. The tap buffer sits beside the pair in its own n well.
def geometry():
    w_pair, _ = SIZES["cell_pair"]
    w_latch, _ = SIZES["cell_latch"]
    w_starve, _ = SIZES["cell_starve"]
    g = {"y_x": 0.55, "y_b": 0.85, "y_y": 1.40}
    g["n_bottom"] = 1.60
    g["n_top"] = g["n_bottom"] + w_pair
    g["p_bottom"] = g["n_top"] + 1.07
    g["y_c"] = g["p_bottom"] - 0.525      # latch gate of the p side
    g["p_top"] = g["p_bottom"] + w_latch
    g["y_g3"] = g["p_top"] + 0.525        # latch gate of the m side
    g["y_sp"] = g["y_g3"] + 0.45
    g["s_bottom"] = g["y_sp"] + 0.64
    g["s_top"] = g["s_bottom"] + w_starve / STARVE_FINGERS
    g["y_tie"] = g["s_bottom"] - 0.30
    g["y_vc"] = g["s_top"] + 0.36
    g["y_vdd"] = g["y_vc"] + 0.80
    # columns of the pair and the latch: outm, gate, inner, gap, inner, gate, outp
    g["x_om"] = COLUMN / 2
    g["x_op"] = 3 * COLUMN + 0.27 + 0.15 + 0.15 + COLUMN / 2
    g["x_inp"] = -0.40                    # inp pad, left of the cell
    g["x_inm"] = g["x_op"] + 0.445        # inm pad, right of the outp strip
    g["x_jog"] = 2.75                     # m changes track here
    # tap buffer, clear of the line's n well by its 1.27 um spacing
    g["t_left"] = 3.40
    g["t_n_bottom"] = 0.35
    g["t_p_bottom"] = 1.70
    g["y_t"] = 1.345                      # tap gate pads
    g["y_tap"] = 3.45                     # vdd_tap rail
    g["y_dn"] = -LIFT / 2                 # tap wire, between the two vss rails
    return g


G = geometry()


# ------------------------------------------------------------------------------
# Lee-Kim cell with its outputs to the next cell
# ------------------------------------------------------------------------------
def draw_lk(layout):
    cell = layout.create_cell("unit_array_lk")
    pen, g = Pen(layout, cell), G
    w_pair, l_pair = SIZES["cell_pair"]
    w_latch, l_latch = SIZES["cell_latch"]
    _, l_starve = SIZES["cell_starve"]
    n_bottom, n_top, p_bottom, p_top = g["n_bottom"], g["n_top"], g["p_bottom"], g["p_top"]
    x_om, x_op = g["x_om"], g["x_op"]
    y_x, y_b, y_y = g["y_x"], g["y_b"], g["y_y"]
    pair = [("c", COLUMN), ("g", l_pair), ("c", COLUMN)]
    latch = [("c", COLUMN), ("g", l_latch), ("c", COLUMN)]
    right = 2 * COLUMN + l_pair + 0.27

    # input pair: outm | inp | vss, vss | inm | outp
    (_, vss_left), ((gi_left, gi_right),), _ = device(pen, 0, n_bottom, n_top, pair, "nsdm")
    (vss_right, _), ((gm_left, gm_right),), _ = device(pen, right, n_bottom, n_top, pair, "nsdm")

    # latch: outm | (outp) | sm, sp | (outm) | outp
    (_, sm_x), ((g3_left, g3_right),), _ = device(pen, 0, p_bottom, p_top, latch, "psdm")
    (sp_x, _), ((g4_left, g4_right),), _ = device(pen, right, p_bottom, p_top, latch, "psdm")

    # output strips from the tracks to the latch
    pen.box("li", x_om - STRIP, y_x - STRIP, x_om + STRIP, p_top - 0.06)
    pen.box("li", x_op - STRIP, y_b - STRIP, x_op + STRIP, g["y_g3"])

    # pair sources to the vss rail
    for x in (vss_left, vss_right):
        pen.box("li", x - STRIP, 0, x + STRIP, n_top - 0.06)
        pen.up(x, 0, 1)

    # input pads on the tracks of the previous cell
    pen.box("poly", gi_left, y_b - 0.075, gi_right, n_bottom)
    pen.box("poly", g["x_inp"], y_b - 0.075, gi_right, y_b + 0.075)
    pen.poly_contact(g["x_inp"], y_b)
    pen.up(g["x_inp"], y_b, 2)
    pen.box("poly", gm_left, y_y - 0.075, gm_right, n_bottom)
    pen.box("poly", gm_left, y_y - 0.075, g["x_inm"], y_y + 0.075)
    pen.poly_contact(g["x_inm"], y_y)
    pen.up(g["x_inm"], y_y, 3)

    # cross-coupled gates, each contacted on its output strip
    y_c, y_g3 = g["y_c"], g["y_g3"]
    pen.box("poly", g4_left, y_c - 0.075, g4_right, p_bottom)
    pen.box("poly", x_om, y_c - 0.075, g4_right, y_c + 0.075)
    pen.poly_contact(x_om, y_c)
    pen.box("poly", g3_left, p_top, g3_right, y_g3 + 0.075)
    pen.box("poly", g3_left, y_g3 - 0.075, x_op, y_g3 + 0.075)
    pen.poly_contact(x_op, y_g3)

    # starving band: vdd | sm | vdd | sm | vdd | sp | vdd | sp | vdd
    parts = [("c", COLUMN)]
    for finger in range(2 * STARVE_FINGERS):
        parts += [("g", l_starve), ("c", COLUMN if finger == 2 * STARVE_FINGERS - 1 else SHARED)]
    s_left = sm_x - COLUMN - l_starve - SHARED / 2
    columns, gates, s_right = device(pen, s_left, g["s_bottom"], g["s_top"], parts, "psdm")
    sm_drains, sp_drains, supplies = columns[1:4:2], columns[5:8:2], columns[0::2]
    y_tie, s_bottom, s_top = g["y_tie"], g["s_bottom"], g["s_top"]
    for drains in (sm_drains, sp_drains):
        for column in drains:
            pen.box("li", column - STRIP, y_tie - 0.085, column + STRIP, s_top - 0.06)
        pen.box("li", drains[0] - STRIP, y_tie - 0.085, drains[-1] + STRIP, y_tie + 0.085)
    for column in supplies:
        pen.box("li", column - STRIP, s_bottom + 0.06, column + STRIP, g["y_vdd"])

    # starving drains to the latch sources
    pen.box("li", sm_x - STRIP, p_bottom + 0.06, sm_x + STRIP, y_tie)
    y_sp = g["y_sp"]
    pen.box("li", sp_x - STRIP, p_bottom + 0.06, sp_x + STRIP, y_sp + 0.085)
    pen.box("li", sp_x - STRIP, y_sp - 0.085, sp_drains[0] + STRIP, y_sp + 0.085)
    pen.box("li", sp_drains[0] - STRIP, y_sp - 0.085, sp_drains[0] + STRIP, y_tie)

    # vc on every starving gate
    y_vc = g["y_vc"]
    vc_x = sm_drains[0]
    pen.box("poly", vc_x - 0.185, y_vc - 0.155, gates[-1][1], y_vc + 0.045)
    for left, gate_right in gates:
        pen.box("poly", left, s_top, gate_right, y_vc)
    pen.poly_contact(vc_x, y_vc)
    pen.up(vc_x, y_vc, 1)
    pen.box("met1", 0, y_vc - 0.16, PITCH, y_vc + 0.16)

    # p output on met2 to the next cell's inp pad
    # its contact sits above the track, clear of the m track below
    pen.up(x_op, y_b + 0.10, 2, li=False)
    pen.box("met2", x_op, y_b - 0.07, PITCH + g["x_inp"], y_b + 0.07)

    # m output on met3, changing track once so that it clears the next m
    half = 0.185
    pen.up(x_om, y_x, 3, li=False)
    pen.box("met3", x_om, y_x - half, g["x_jog"] + half, y_x + half)
    pen.box("met3", g["x_jog"] - half, y_x - half, g["x_jog"] + half, y_y + half)
    pen.box("met3", g["x_jog"] - half, y_y - half, PITCH + g["x_inm"], y_y + half)

    # wells, implants and taps
    pen.rail(0, 0, PITCH)
    pen.rail(g["y_vdd"], 0, PITCH)
    pen.tap("nsdm", 0, PITCH, g["y_vdd"])
    pen.tap("psdm", 2.10, 2.90, 0)
    width = right + 2 * COLUMN + l_latch
    pen.box("nwell", -0.18, p_bottom - 0.18, width + 0.18, s_bottom)
    pen.box("nwell", s_left - 0.20, s_bottom - 0.18, PITCH + s_left - 0.20, g["y_vdd"] + 0.48)
    pen.box("nsdm", -0.125, n_bottom - 0.125, width + 0.125, n_top + 0.125)
    pen.box("psdm", -0.125, p_bottom - 0.125, width + 0.125, p_top + 0.125)
    pen.box("lvtn", -0.18, n_bottom - 0.18, width + 0.18, n_top + 0.18)
    pen.box("lvtn", s_left - 0.18, s_bottom - 0.18, s_right + 0.18, s_top + 0.18)
    return cell


# ------------------------------------------------------------------------------
# Tap buffer (beside the pair, on vdd_tap)
# ------------------------------------------------------------------------------
def inverter(pen, x, w_n, w_p, length):
    """One inverter, source left and drain right. Returns gate, source, drain x."""
    g = G
    n_bottom, p_bottom = g["t_n_bottom"], g["t_p_bottom"]
    parts = [("c", COLUMN), ("g", length), ("c", COLUMN)]
    (source, drain), ((left, right),), _ = device(pen, x, n_bottom, n_bottom + w_n, parts, "nsdm")
    device(pen, x, p_bottom, p_bottom + w_p, parts, "psdm")
    pen.box("poly", left, n_bottom + w_n, right, p_bottom)
    pen.box("li", drain - STRIP, n_bottom + 0.06, drain + STRIP, p_bottom + w_p - 0.06)
    pen.box("li", source - STRIP, 0, source + STRIP, n_bottom + w_n - 0.06)
    pen.up(source, 0, 1)
    pen.box("li", source - STRIP, p_bottom + 0.06, source + STRIP, g["y_tap"])
    return (left + right) / 2, source, drain


def draw_tap(layout):
    cell = layout.create_cell("unit_array_tap")
    pen, g = Pen(layout, cell), G
    w_in_n, l_in = SIZES["tap_in_n"]
    w_in_p, _ = SIZES["tap_in_p"]
    w_out_n, l_out = SIZES["tap_out_n"]
    w_out_p, _ = SIZES["tap_out_p"]
    x, y_t = g["t_left"], g["y_t"]

    # small inverter on m, under track Y of met3
    gate, _, _ = inverter(pen, x, w_in_n, w_in_p, l_in)
    pad = gate - 0.26
    pen.box("poly", pad, y_t - 0.075, gate + l_in / 2, y_t + 0.075)
    pen.poly_contact(pad, y_t)
    pen.up(pad, y_t, 3)

    # small inverter on p, over track B of met2
    x += 2 * COLUMN + l_in + 0.27
    gate, _, a_x = inverter(pen, x, w_in_n, w_in_p, l_in)
    pad = gate - 0.26
    pen.box("poly", pad, y_t - 0.075, gate + l_in / 2, y_t + 0.075)
    pen.poly_contact(pad, y_t)
    pen.up(pad, y_t, 2)
    pen.box("met2", pad - 0.10, g["y_b"] - 0.07, pad + 0.10, y_t)

    # output inverter on a
    x += 2 * COLUMN + l_in + 0.27
    gate, _, out_x = inverter(pen, x, w_out_n, w_out_p, l_out)
    pad = gate - 0.50
    pen.box("poly", pad, y_t - 0.075, gate + l_out / 2, y_t + 0.075)
    pen.poly_contact(pad, y_t)
    pen.box("li", a_x - STRIP, y_t - 0.175, pad, y_t + 0.175)

    # tap wire: li under the vss rail, then met2 down to the D pin
    d_x = FF_SITE * SITE + FF_D[0]
    d_y = -FF_D[1] - LIFT
    pen.box("li", out_x - STRIP, g["y_dn"], out_x + STRIP, g["t_n_bottom"] + 0.06)
    pen.up(out_x, g["y_dn"], 2)
    pen.box("met2", out_x - 0.10, d_y, out_x + 0.10, g["y_dn"])
    pen.box("met2", min(out_x, d_x) - 0.10, d_y - 0.10, max(out_x, d_x) + 0.10, d_y + 0.10)

    # own n well on vdd_tap, tied under its rail
    right = x + 2 * COLUMN + l_out
    pen.box("nwell", g["t_left"] - 0.18, g["t_p_bottom"] - 0.18, right + 0.18, g["y_tap"] + 0.385)
    pen.tap("nsdm", g["t_left"], right, g["y_tap"])
    pen.box("nsdm", g["t_left"] - 0.125, g["t_n_bottom"] - 0.125, right + 0.125, g["t_n_bottom"] + max(w_in_n, w_out_n) + 0.125)
    pen.box("psdm", g["t_left"] - 0.125, g["t_p_bottom"] - 0.125, right + 0.125, g["t_p_bottom"] + max(w_in_p, w_out_p) + 0.125)

    # vdd_tap on met1 over the buffer and on met3 over the next cell, so that
    # the rail does not cross the line's output strips on met1
    left, bridge = g["t_left"] + 0.10, right - 0.10
    pen.box("met1", g["t_left"] - 0.20, g["y_tap"] - 0.17, right + 0.20, g["y_tap"] + 0.17)
    for x in (left, bridge):
        pen.square("via", x, g["y_tap"], 0.075)
        pen.via2(x, g["y_tap"])
    pen.box("met3", bridge - 0.15, g["y_tap"] - 0.15, PITCH + left + 0.15, g["y_tap"] + 0.15)
    pen.box("met3", left, g["y_tap"] - 0.185, left + 0.50, g["y_tap"] + 0.185)
    return cell


# ------------------------------------------------------------------------------
# Driver inverters (left of the driver cell, in the cells' rows)
# ------------------------------------------------------------------------------
def draw_driver(pen):
    g = G
    w_n, length = SIZES["driver_n"]
    w_p, _ = SIZES["driver_p"]
    n_bottom, p_bottom = g["n_bottom"], g["p_bottom"]
    n_top, p_top = n_bottom + w_n, p_bottom + w_p
    y_in, y_link = n_top + 0.70, p_bottom - 0.60
    parts = [("c", COLUMN), ("g", length), ("c", COLUMN)]
    drains, gates = {}, {}
    for name, gate_x in (("mi", -4.20), ("ni", -3.00), ("pi", -1.80)):
        x = gate_x - length / 2 - COLUMN
        (source, drain), _, _ = device(pen, x, n_bottom, n_top, parts, "nsdm")
        device(pen, x, p_bottom, p_top, parts, "psdm")
        pen.box("poly", gate_x - length / 2, n_top, gate_x + length / 2, p_bottom)
        pen.box("li", drain - STRIP, n_bottom + 0.06, drain + STRIP, p_top - 0.06)
        pen.box("li", source - STRIP, 0, source + STRIP, n_top - 0.06)
        pen.up(source, 0, 1)
        pen.box("li", source - STRIP, p_bottom + 0.06, source + STRIP, g["y_vdd"])
        drains[name], gates[name] = drain, gate_x

    # line_in on the first two gates
    for name in ("mi", "ni"):
        pad = gates[name] - 0.26
        pen.box("poly", pad, y_in - 0.075, gates[name], y_in + 0.075)
        pen.poly_contact(pad, y_in)
        pen.up(pad, y_in, 1)
    pen.box("met1", -5.40, y_in - 0.16, gates["ni"] - 0.26, y_in + 0.16)

    # ni into the third
    pad = gates["pi"] - 0.26
    pen.box("poly", pad, y_link - 0.075, gates["pi"], y_link + 0.075)
    pen.poly_contact(pad, y_link)
    pen.box("li", drains["ni"], y_link - 0.085, pad, y_link + 0.085)

    # pi to the driver cell's inp pad on met1, mi to its inm pad on met3
    for name, y in (("pi", g["y_b"]), ("mi", g["y_y"])):
        pen.box("li", drains[name] - STRIP, y, drains[name] + STRIP, n_bottom + 0.10)
        pen.up(drains[name], y, 1 if name == "pi" else 3)
    pen.box("met1", drains["pi"], g["y_b"] - 0.16, g["x_inp"], g["y_b"] + 0.16)
    pen.box("met3", drains["mi"], g["y_y"] - 0.185, g["x_inm"], g["y_y"] + 0.185)

    pen.tap("psdm", -5.80, -4.90, 0)
    pen.tap("nsdm", -5.80, 0, g["y_vdd"])
    pen.box("nwell", -6.20, p_bottom - 0.18, 0, g["y_vdd"] + 0.48)
    pen.box("nsdm", -4.20 - 0.49, n_bottom - 0.125, -1.80 + 0.49, n_top + 0.125)
    pen.box("psdm", -4.20 - 0.49, p_bottom - 0.125, -1.80 + 0.49, p_top + 0.125)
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
    """Places a kit clock buffer in the row below the flip-flops and takes its
    output on met2 to a met3 bar at bar_y. Returns its origin and output pin."""
    x0 = site * SITE
    place(top, cell, x0, -ROW)
    out_x, out_y = x0 + pin[0], -ROW + pin[1]
    pen.up(out_x, out_y, 2, li=False)
    pen.box("met2", out_x - 0.10, min(out_y, bar_y), out_x + 0.10, max(out_y, bar_y))
    pen.via2(out_x, bar_y)
    return x0, out_x, out_y


def fill_row(top, kit, taken, y, flipped):
    """Fill every free site of a row, with a tap in every pitch."""
    per_pitch = round(PITCH / SITE)
    for site in range(CELLS * per_pitch):
        if site in taken:
            continue
        name = "tapvpwrvgnd_1" if site % per_pitch == FF_SITE - 2 else "fill_1"
        place(top, kit[name], site * SITE, y, flipped)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# From the bottom: the sclk tree's row, the flip-flops flipped onto its
# vdd_samp rail, then the cells and tap buffers on the flip-flops' vss rail.
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    pen = Pen(layout, top)
    kit = kit_cells(layout)
    lk_cell = draw_lk(layout)
    tap_cell = draw_tap(layout)
    g = G

    y_lk = ROW + LIFT
    y_vdd = y_lk + g["y_vdd"]
    width = CELLS * PITCH
    per_pitch = round(PITCH / SITE)

    # cells and tap buffers, all drawn alike
    for column in range(CELLS):
        place(top, lk_cell, column * PITCH, y_lk)
        place(top, tap_cell, column * PITCH, y_lk)

    # driver inverters
    driver = Pen(layout, layout.create_cell("unit_array_driver"))
    line_x, line_y = draw_driver(driver)
    place(top, driver.cell, 0, y_lk)
    pen.rail(y_lk, -6.20, 0)
    pen.rail(y_vdd, -6.20, 0)

    # flip-flops under the sixteen line cells' tap buffers
    taken = set()
    clk_x = []
    for bit in range(16):
        x = (bit + 1) * PITCH + FF_SITE * SITE
        place(top, kit["dfxtp_1"], x, ROW, True)
        first = (bit + 1) * per_pitch + FF_SITE
        taken |= set(range(first, first + 16))
        pen.up(x + FF_CLK[0], ROW - FF_CLK[1], 2, li=False)
        pen.up(x + FF_D[0], ROW - FF_D[1], 2, li=False)
        pen.up(x + FF_Q[0], ROW - FF_Q[1], 1, li=False)
        pen.label("met1", f"q{bit}", x + FF_Q[0], ROW - FF_Q[1])
        pen.label("met2", f"d{bit}", x + FF_D[0], ROW - FF_D[1] + 0.50)
        clk_x.append(x + FF_CLK[0])
    fill_row(top, kit, taken, ROW, True)

    # sclk tree: root, four leaves of four flip-flops, equal branches throughout
    y_leaf_bar, y_clk_bar = 0.55, ROW - FF_CLK[1]
    taken, leaf_a = set(), []
    for leaf in range(4):
        first = clk_x[4 * leaf]
        centre = first + 1.5 * PITCH
        site = round((centre - LEAF_X[0]) / SITE)
        taken |= set(range(site, site + 4))
        x0, out_x, out_y = clock_buffer(top, pen, kit["clkbuf_2"], site, LEAF_X, y_leaf_bar)
        pen.label("met2", f"clk_leaf{leaf}", out_x, out_y - 0.60)
        pen.box("met3", min(out_x, first + 0.5 * PITCH), y_leaf_bar - 0.17, first + 2.5 * PITCH, y_leaf_bar + 0.17)
        for branch in (first + 0.5 * PITCH, first + 2.5 * PITCH):
            pen.drop(branch, y_leaf_bar, y_clk_bar)
            pen.box("met3", branch - 0.5 * PITCH, y_clk_bar - 0.17, branch + 0.5 * PITCH, y_clk_bar + 0.17)
            for end in (branch - 0.5 * PITCH, branch + 0.5 * PITCH):
                pen.via2(end, y_clk_bar)
        a_x = x0 + LEAF_A[0]
        pen.up(a_x, -ROW + LEAF_A[1], 2, li=False)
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
            pen.box("met2", a_x - 0.10, y_leaf_feed, a_x + 0.10, -ROW + LEAF_A[1])
    sclk_x, sclk_y = x0 + ROOT_A[0], -ROW + ROOT_A[1]
    pen.up(sclk_x, sclk_y, 1, li=False)
    pen.label("met1", "sclk", sclk_x, sclk_y)
    fill_row(top, kit, taken, -ROW, False)

    # supply rails, the vss strap and the n well's end
    end = width + 2.40
    for y in (-ROW, 0, ROW):
        pen.rail(y, 0, end)
    pen.box("nwell", width - 1.0, y_lk + g["s_bottom"] - 0.18, width + 0.40, y_vdd + 0.48)
    pen.rail(y_lk, 0, end)
    x = width + 1.20
    pen.box("met2", x - 0.35, -ROW - 0.24, x + 0.35, y_lk + 0.24)
    for y in (-ROW, ROW, y_lk):
        for dx in (-0.16, 0.16):
            pen.square("via", x + dx, y, 0.075)

    # ports and probed nets
    pen.label("met1", "line_in", line_x, y_lk + line_y)
    pen.label("met1", "vc", 0.30, y_lk + g["y_vc"])
    pen.label("met1", "vdd_line", -5.80, y_vdd)
    pen.label("met1", "vdd_tap", G["t_left"], y_lk + g["y_tap"])
    pen.label("met1", "vdd_samp", 0.30, 0)
    pen.label("met1", "vss", -5.80, y_lk)
    probe_y = y_lk + (g["n_top"] + g["p_bottom"]) / 2
    pen.label("li", "pd", g["x_op"], probe_y)
    pen.label("li", "p16", 16 * PITCH + g["x_op"], probe_y)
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
    print(f"unit_array: {box.width():.2f} x {box.height():.2f} um, pitch {PITCH:.2f} um, {CELLS} cells")
    if args.png:
        picture(gds, args.png)


if __name__ == "__main__":
    main()
