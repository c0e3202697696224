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
    "cell_pair":    (2.20, 0.15),   # nfet_01v8_lvt input pair, two fingers
    "cell_latch":   (2.80, 0.15),   # pfet_01v8 cross-coupled latch, two fingers
    "cell_starve":  (25.0, 0.35),   # pfet_01v8_lvt starving devices on vc, two fingers
    "tap_in_n":     (0.42, 0.15),   # tap buffer, both phases
    "tap_in_p":     (0.55, 0.15),
    "tap_out_n":    (0.64, 0.15),   # tap buffer, used phase into the D pin
    "tap_out_p":    (1.26, 0.15),
    "driver_n":     (1.00, 0.15),   # single-ended to differential inverters
    "driver_p":     (2.00, 0.15),
}

CELLS = 18                  # driver cell, 16 line cells, end dummy
SITE = 0.46
PITCH = 9 * SITE            # line cell and its tap buffer
ROW = 2.72
FF_SITE = -6                # flip-flop origin in sites from its column
ROW_SITES = 170             # sites in each kit row
LINE_Y = 2 * ROW + 3.97     # the line's vss rail above the upper flip-flop row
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
SHARED = 0.34               # strip between two gates
DRAIN = 0.28                # output strip between two gates, at the contact's minimum
STRIP = 0.085               # half width of a li strip over a contact column
IMPLANT = 0.125             # n+ or p+ implant past diffusion and tap (nsd.5a, psd.5a)


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
class Pen:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def implanted(self, layer, implant, x1, y1, x2, y2):
        """Diffusion or tap with its implant IMPLANT past it on every side."""
        self.box(layer, x1, y1, x2, y2)
        self.box(implant, min(x1, x2) - IMPLANT, min(y1, y2) - IMPLANT,
                 max(x1, x2) + IMPLANT, max(y1, y2) + IMPLANT)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, x, y))

    def contacts(self, x, y1, y2):
        """A column of licons over diffusion from y1 to y2, with its li strip."""
        count = max(1, int((y2 - y1 - 0.12 - CONTACT) / CONTACT_PITCH) + 1)
        start = round(((y1 + y2) / 2 - ((count - 1) * CONTACT_PITCH) / 2) / 0.005) * 0.005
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
            self.via2(x, y)

    def via2(self, x, y):
        self.square("via2", x, y, 0.10)
        self.square("met2", x, y, 0.185)
        self.square("met3", x, y, 0.185)

    def rail(self, y, x1, x2):
        self.box("met1", x1, y - 0.24, x2, y + 0.24)

    def tap(self, kind, x1, x2, y):
        """A tap strip under a rail, tied to the rail through li and mcons."""
        self.implanted("tap", kind, x1, y - 0.205, x2, y + 0.205)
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
    pen.implanted("diff", implant, x, y1, cursor, y2)
    return columns, gates, cursor


def folded(length):
    """Two fingers around a shared drain: source, gate, drain, gate, source."""
    return [("c", COLUMN), ("g", length), ("c", DRAIN), ("g", length), ("c", COLUMN)]


# ------------------------------------------------------------------------------
# Cell geometry (local origin on the vss rail at the pair's left edge)
# ------------------------------------------------------------------------------
# Each device is two fingers around one drain, so an output is one short li
# strip from the pair's drain to the latch's. Both outputs run to the next
# cell on li under the pair, with no via: p to the next inp pad, m to the next
# inm pad, changing track once so that it clears the m of the cell before.
# The pair's sources reach the vss rail on met1 over those tracks, and the
# latch's sources reach the starving drains on met1. Under the rail, each
# column's tap buffer takes its gates straight from the input ties of its
# own cell, so it loads the outputs of the cell before.
def geometry():
    w_pair, l_pair = SIZES["cell_pair"]
    w_latch, _ = SIZES["cell_latch"]
    w_starve, l_starve = SIZES["cell_starve"]
    width = 2 * COLUMN + 2 * l_pair + DRAIN
    g = {"width": width}
    g["right"] = width + 0.27
    g["x_om"] = COLUMN + l_pair + DRAIN / 2
    g["x_op"] = g["right"] + g["x_om"]
    g["y_y"] = 0.50                       # m track into the inm pad
    g["y_x"] = 0.95                       # m track out of the cell
    g["y_b"] = g["y_x"]                   # p track, clear of m's first leg
    g["n_bottom"] = 1.25
    g["n_top"] = g["n_bottom"] + w_pair / 2
    g["p_bottom"] = g["n_top"] + 1.07
    g["y_c"] = g["p_bottom"] - 0.535      # latch gates of the p side
    g["p_top"] = g["p_bottom"] + w_latch / 2
    g["y_g3"] = g["p_top"] + 0.33         # latch gates of the m side
    g["y_tie"] = g["y_g3"] + 0.45         # latch sources
    g["s_bottom"] = g["y_tie"] + 0.30
    g["s_top"] = g["s_bottom"] + w_starve / 2
    g["s_left"] = g["x_om"] - COLUMN - l_starve - SHARED / 2
    g["y_vc"] = g["s_top"] + 0.36
    g["y_vdd"] = g["y_vc"] + 0.80
    g["x_inp"] = -0.35                    # inp pad, left of the cell
    g["x_inm"] = (width + g["right"]) / 2   # inm pad, between the pair's two halves
    g["x_jog"] = g["x_op"] - 0.36         # m changes track here, past the inm pad
    g["x_ntap"] = PITCH - 0.74            # vdd_line tap between the columns
    # tap buffer under the rail, drawn with y growing downwards
    g["x_tap_p"] = -0.07                  # gate of the p inverter
    g["x_tap_out"] = -1.47                # left edge of the output inverter
    g["x_ptap"] = -2.15                   # substrate tap under the rail
    g["t_n_bottom"] = -0.10
    g["t_p_bottom"] = 1.26
    g["y_t"] = 0.90                       # output inverter's gate pad
    g["y_tap"] = 3.00                     # vdd_tap rail
    g["y_dn"] = 1.80                      # tap output via, over the output pmos
    return g


G = geometry()


class Flipped(Pen):
    """A pen that draws with y growing downwards."""

    def box(self, layer, x1, y1, x2, y2):
        super().box(layer, x1, -y1, x2, -y2)

    def label(self, layer, text, x, y):
        super().label(layer, text, x, -y)


def input_pads(pen):
    """The inp and inm pads of a column, which every cell and tap buffer share."""
    g = G
    pen.poly_contact(g["x_inp"], g["y_b"])
    pen.poly_contact(g["x_inm"], g["y_y"])


# ------------------------------------------------------------------------------
# Lee-Kim cell with its outputs to the next cell
# ------------------------------------------------------------------------------
def draw_lk(layout):
    cell = layout.create_cell("unit_array_lk")
    pen, g = Pen(layout, cell), G
    _, l_pair = SIZES["cell_pair"]
    _, l_latch = SIZES["cell_latch"]
    _, l_starve = SIZES["cell_starve"]
    n_bottom, n_top, p_bottom, p_top = g["n_bottom"], g["n_top"], g["p_bottom"], g["p_top"]
    x_om, x_op, right, width = g["x_om"], g["x_op"], g["right"], g["width"]
    y_x, y_b, y_y, y_c, y_g3, y_tie = g["y_x"], g["y_b"], g["y_y"], g["y_c"], g["y_g3"], g["y_tie"]

    # input pair: vss | inp | outm | inp | vss, vss | inm | outp | inm | vss
    (vss_a, _, vss_b), inp_gates, _ = device(pen, 0, n_bottom, n_top, folded(l_pair), "nsdm")
    (vss_c, _, vss_d), inm_gates, _ = device(pen, right, n_bottom, n_top, folded(l_pair), "nsdm")

    # latch: sm | outp | outm | outp | sm, sp | outm | outp | outm | sp
    (sm_a, _, sm_b), outp_gates, _ = device(pen, 0, p_bottom, p_top, folded(l_latch), "psdm")
    (sp_a, _, sp_b), outm_gates, _ = device(pen, right, p_bottom, p_top, folded(l_latch), "psdm")

    # output strips, drain to drain and down to the tracks
    pen.box("li", x_om - STRIP, y_x - 0.085, x_om + STRIP, p_top - 0.06)
    pen.box("li", x_op - STRIP, y_b - 0.085, x_op + STRIP, y_g3)

    # pair sources to the vss rail on met1, over the tracks
    y_source = n_bottom + 0.20
    for x in (vss_a, vss_b, vss_c, vss_d):
        pen.up(x, y_source, 1, li=False)
        pen.box("met1", x - 0.10, 0, x + 0.10, y_source)

    # inp gates tied below the pair, inm gates lower down
    input_pads(pen)
    for left, gate_right in inp_gates:
        pen.box("poly", left, y_b - 0.075, gate_right, n_bottom)
    pen.box("poly", g["x_inp"], y_b - 0.075, inp_gates[-1][1], y_b + 0.075)
    for left, gate_right in inm_gates:
        pen.box("poly", left, y_b - 0.075, gate_right, n_bottom)
    pen.box("poly", g["x_inm"] - 0.185, y_b - 0.075, inm_gates[-1][1], y_b + 0.075)
    pen.box("poly", g["x_inm"] - 0.185, y_y, g["x_inm"] + 0.185, y_b)

    # cross-coupled gates, each contacted on its output strip
    for left, gate_right in outm_gates:
        pen.box("poly", left, y_c - 0.075, gate_right, p_bottom)
    pen.box("poly", x_om, y_c - 0.075, outm_gates[-1][1], y_c + 0.075)
    pen.poly_contact(x_om, y_c)
    for left, gate_right in outp_gates:
        pen.box("poly", left, p_top, gate_right, y_g3 + 0.075)
    pen.box("poly", outp_gates[0][0], y_g3 - 0.075, outp_gates[-1][1], y_g3 + 0.075)
    pen.poly_contact(x_om, y_g3)
    pen.box("li", x_om, y_g3 - 0.085, x_op + STRIP, y_g3 + 0.085)

    # starving band: vdd | sm | vdd | sp | vdd
    parts = [("c", COLUMN)]
    for finger in range(4):
        parts += [("g", l_starve), ("c", COLUMN if finger == 3 else SHARED)]
    s_left, s_bottom, s_top = g["s_left"], g["s_bottom"], g["s_top"]
    columns, gates, s_right = device(pen, s_left, s_bottom, s_top, parts, "psdm")
    sm_x, sp_x = columns[1], columns[3]

    # latch sources up to the starving drains on met1, over the li of outp
    for (a, b), drain in (((sm_a, sm_b), sm_x), ((sp_a, sp_b), sp_x)):
        for x in (a, b):
            pen.up(x, p_top - 0.25, 1, li=False)
            pen.box("met1", x - 0.10, p_top - 0.25, x + 0.10, y_tie + 0.10)
        pen.box("met1", a - 0.10, y_tie - 0.10, b + 0.10, y_tie + 0.10)
        pen.box("met1", drain - 0.10, y_tie - 0.10, drain + 0.10, s_bottom + 0.25)
        pen.up(drain, s_bottom + 0.25, 1, li=False)
    for x in columns[0::2]:
        pen.box("li", x - STRIP, s_bottom + 0.06, x + STRIP, g["y_vdd"])

    # vc on every starving gate
    y_vc = g["y_vc"]
    for left, gate_right in gates:
        pen.box("poly", left, s_top, gate_right, y_vc + 0.075)
    pen.box("poly", gates[0][0], y_vc - 0.075, gates[-1][1], y_vc + 0.075)
    pen.poly_contact(sm_x, y_vc)
    pen.up(sm_x, y_vc, 1)
    pen.box("met1", 0, y_vc - 0.16, PITCH, y_vc + 0.16)

    # p on li to the next cell's inp pad
    pen.box("li", x_op, y_b - 0.085, PITCH + g["x_inp"], y_b + 0.085)

    # m on li to the next cell's inm pad
    x_jog = g["x_jog"]
    pen.box("li", x_om, y_x - 0.085, x_jog + 0.085, y_x + 0.085)
    pen.box("li", x_jog - 0.085, y_y - 0.085, x_jog + 0.085, y_x + 0.085)
    pen.box("li", x_jog - 0.085, y_y - 0.085, PITCH + g["x_inm"], y_y + 0.085)

    # vdd_line tap between the columns, from the latch up to the rail
    x_tap = g["x_ntap"]
    pen.implanted("tap", "nsdm", x_tap - 0.205, p_bottom, x_tap + 0.205, s_top)
    pen.contacts(x_tap, p_bottom, s_top)
    pen.box("li", x_tap - STRIP, p_bottom + 0.06, x_tap + STRIP, g["y_vdd"])

    # rails, wells and implants
    pen.rail(0, 0, PITCH)
    pen.rail(g["y_vdd"], 0, PITCH)
    pen.tap("nsdm", 0, PITCH, g["y_vdd"])
    pen.box("nwell", s_left - 0.20, p_bottom - 0.18, PITCH, g["y_vdd"] + 0.48)
    pen.box("nsdm", -IMPLANT, n_bottom - IMPLANT, right + width + IMPLANT, n_top + IMPLANT)
    pen.box("psdm", -IMPLANT, p_bottom - IMPLANT, right + width + IMPLANT, p_top + IMPLANT)
    pen.box("lvtn", -0.18, n_bottom - 0.18, right + width + 0.18, n_top + 0.18)
    pen.box("lvtn", s_left - 0.18, s_bottom - 0.18, s_right + 0.18, s_top + 0.18)
    return cell


# ------------------------------------------------------------------------------
# Tap buffer (under the rail of its column, on vdd_tap)
# ------------------------------------------------------------------------------
def inverter(pen, x, w_n, w_p, length, source_left=True):
    """One inverter under the rail. Returns gate, source and drain x."""
    g = G
    n_bottom, p_bottom = g["t_n_bottom"], g["t_p_bottom"]
    parts = [("c", COLUMN), ("g", length), ("c", COLUMN)]
    (left_x, right_x), ((left, right),), _ = device(pen, x, n_bottom, n_bottom + w_n, parts, "nsdm")
    device(pen, x, p_bottom, p_bottom + w_p, parts, "psdm")
    source, drain = (left_x, right_x) if source_left else (right_x, left_x)
    pen.box("poly", left, n_bottom + w_n, right, p_bottom)
    pen.box("li", drain - STRIP, n_bottom + 0.06, drain + STRIP, p_bottom + w_p - 0.06)
    pen.box("li", source - STRIP, 0, source + STRIP, n_bottom + w_n - 0.06)
    pen.up(source, 0, 1)
    pen.box("li", source - STRIP, p_bottom + 0.06, source + STRIP, g["y_tap"])
    return (left + right) / 2, source, drain


def draw_tap(layout):
    cell = layout.create_cell("unit_array_tap")
    pen, g = Flipped(layout, cell), G
    w_in_n, l_in = SIZES["tap_in_n"]
    w_in_p, _ = SIZES["tap_in_p"]
    w_out_n, l_out = SIZES["tap_out_n"]
    w_out_p, _ = SIZES["tap_out_p"]
    y_t = g["y_t"]

    # inverter on p, its gate hung from the inp tie
    gate, _, a_x = inverter(pen, g["x_tap_p"] - l_in / 2 - COLUMN, w_in_n, w_in_p, l_in, False)
    pen.box("poly", gate - l_in / 2, -g["y_b"], gate + l_in / 2, g["t_n_bottom"])

    # inverter on m, straight under the inm pad
    gate, _, _ = inverter(pen, g["x_inm"] - l_in / 2 - COLUMN, w_in_n, w_in_p, l_in)
    pen.box("poly", gate - l_in / 2, -g["y_y"], gate + l_in / 2, g["t_n_bottom"])

    # output inverter on a, its drain on the left
    gate, _, out_x = inverter(pen, g["x_tap_out"], w_out_n, w_out_p, l_out, False)
    pad = a_x - 0.31
    pen.box("poly", gate - l_out / 2, y_t - 0.075, pad, y_t + 0.075)
    pen.poly_contact(pad, y_t)
    pen.box("li", pad, y_t - 0.175, a_x + STRIP, y_t + 0.175)
    pen.up(out_x, g["y_dn"], 2)
    g["x_out"] = out_x

    # the column's input pads and the inp tie, also drawn here for the end column
    upright = Pen(layout, cell)
    input_pads(upright)
    upright.box("poly", g["x_inp"], g["y_b"] - 0.185, g["x_tap_p"] + l_in / 2, g["y_b"] + 0.075)

    # substrate tap under the rail, left of the output inverter
    x_ptap = g["x_ptap"]
    upright.tap("psdm", x_ptap, x_ptap + 0.41, 0)

    # vdd_tap rail, its n well and the implants, continuous along the row
    left = x_ptap - IMPLANT
    pen.rail(g["y_tap"], left, left + PITCH)
    pen.tap("nsdm", left, left + PITCH, g["y_tap"])
    pen.box("nwell", left - 0.20, g["t_p_bottom"] - 0.18, left + PITCH + 0.20, g["y_tap"] + 0.385)
    top_n = g["t_n_bottom"] + max(w_in_n, w_out_n)
    top_p = g["t_p_bottom"] + max(w_in_p, w_out_p)
    pen.box("nsdm", x_ptap + 0.41 + IMPLANT, g["t_n_bottom"] - IMPLANT,
            left + PITCH, top_n + IMPLANT)
    pen.box("psdm", left, g["t_p_bottom"] - IMPLANT, left + PITCH, top_p + IMPLANT)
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
    y_in = (n_top + p_bottom) / 2
    parts = [("c", COLUMN), ("g", length), ("c", COLUMN)]
    drains, gates = {}, {}
    for name, gate_x in (("mi", -4.20), ("ni", -3.00), ("pi", -1.80)):
        x = gate_x - length / 2 - COLUMN
        (source, drain), _, _ = device(pen, x, n_bottom, n_top, parts, "nsdm")
        device(pen, x, p_bottom, p_top, parts, "psdm")
        pen.box("poly", gate_x - length / 2, n_top, gate_x + length / 2, p_bottom)
        pen.box("li", drain - STRIP, n_bottom + 0.06, drain + STRIP, p_top - 0.06)
        pen.up(source, n_bottom + 0.20, 1, li=False)
        pen.box("met1", source - 0.10, 0, source + 0.10, n_bottom + 0.20)
        pen.box("li", source - STRIP, p_bottom + 0.06, source + STRIP, g["y_vdd"])
        drains[name], gates[name] = drain, gate_x

    # line_in on the first two gates, ni into the third
    for name in ("mi", "ni", "pi"):
        pad = gates[name] - 0.26
        pen.box("poly", pad, y_in - 0.075, gates[name], y_in + 0.075)
        pen.poly_contact(pad, y_in)
        if name != "pi":
            pen.up(pad, y_in, 1)
    pen.box("met1", -5.40, y_in - 0.16, gates["ni"] - 0.26, y_in + 0.16)
    pen.box("li", drains["ni"], y_in - 0.085, gates["pi"] - 0.26, y_in + 0.085)

    # pi to the driver cell's inp pad, mi to its inm pad, both on li
    for name, y in (("pi", g["y_b"]), ("mi", g["y_y"])):
        pen.box("li", drains[name] - STRIP, y - 0.085, drains[name] + STRIP, n_bottom + 0.10)
    pen.box("li", drains["pi"], g["y_b"] - 0.085, g["x_inp"], g["y_b"] + 0.085)
    pen.box("li", drains["mi"], g["y_y"] - 0.085, g["x_inm"], g["y_y"] + 0.085)

    # rails, taps and wells
    pen.rail(0, -6.20, 0)
    pen.rail(g["y_vdd"], -6.20, 0)
    pen.tap("psdm", -5.80, -4.90, 0)
    # the vdd_line strip starts flush with the tap below it, so that their
    # implants share one edge
    pen.tap("nsdm", -5.805, 0, g["y_vdd"])
    pen.implanted("tap", "nsdm", -5.805, p_bottom, -5.395, g["y_vdd"])
    pen.contacts(-5.60, p_bottom, g["y_vdd"] - 0.60)
    pen.box("li", -5.60 - STRIP, p_bottom + 0.06, -5.60 + STRIP, g["y_vdd"])
    pen.box("nwell", -6.20, p_bottom - 0.18, 0, g["y_vdd"] + 0.48)
    pen.box("nsdm", -4.20 - 0.49, n_bottom - IMPLANT, -1.80 + 0.49, n_top + IMPLANT)
    pen.box("psdm", -4.20 - 0.49, p_bottom - IMPLANT, -1.80 + 0.49, p_top + IMPLANT)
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


class Row:
    """A row of kit cells with its origin on its vss rail, flipped when its
    vdd_samp rail lies below that."""

    def __init__(self, top, kit, y, flipped):
        self.top, self.kit, self.y, self.flipped = top, kit, y, flipped
        self.taken = set()

    def pin(self, x0, pin):
        return x0 + pin[0], self.y - pin[1] if self.flipped else self.y + pin[1]

    def add(self, name, site, sites):
        place(self.top, self.kit[name], site * SITE, self.y, self.flipped)
        self.taken |= set(range(site, site + sites))
        return site * SITE

    def fill(self):
        """Fill every free site, with a tap at most nine sites after the last."""
        last = -99
        for site in range(ROW_SITES):
            if site in self.taken:
                continue
            name = "fill_1"
            if site - last >= 9:
                name, last = "tapvpwrvgnd_1", site
            place(self.top, self.kit[name], site * SITE, self.y, self.flipped)


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# From the bottom: the sclk tree's row, two staggered rows of flip-flops
# (odd columns in the upper one), then the tap buffers mirrored under the
# line cells. Each flip-flop's D pin lies under its own tap buffer.
def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")
    pen = Pen(layout, top)
    kit = kit_cells(layout)
    lk_cell = draw_lk(layout)
    tap_cell = draw_tap(layout)
    g = G

    y_lk = LINE_Y
    y_vdd = y_lk + g["y_vdd"]
    end = ROW_SITES * SITE

    # cells, and the tap buffer of each cell under the column after it
    for column in range(CELLS):
        place(top, lk_cell, column * PITCH, y_lk)
        place(top, tap_cell, (column + 1) * PITCH, y_lk)

    # driver inverters
    driver = Pen(layout, layout.create_cell("unit_array_driver"))
    line_x, line_y = draw_driver(driver)
    place(top, driver.cell, 0, y_lk)

    # flip-flops, each D pin fed straight down from its tap buffer
    clock_row = Row(top, kit, 0, True)
    lower = Row(top, kit, 0, False)
    upper = Row(top, kit, 2 * ROW, True)
    x_out = g["x_out"]
    y_out = y_lk - g["y_dn"]
    clk = {}
    for bit in range(16):
        column = bit + 2
        row = upper if column % 2 else lower
        x = row.add("dfxtp_1", column * 9 + FF_SITE, 16)
        d_x, d_y = row.pin(x, FF_D)
        drop = column * PITCH + x_out
        pen.box("met2", drop - 0.10, d_y, drop + 0.10, y_out)
        pen.box("met2", d_x - 0.10, d_y - 0.10, drop + 0.10, d_y + 0.10)
        pen.up(d_x, d_y, 2, li=False)
        pen.label("met2", f"d{bit}", drop, d_y + 0.60)
        q_x, q_y = row.pin(x, FF_Q)
        pen.up(q_x, q_y, 1, li=False)
        pen.label("met1", f"q{bit}", q_x, q_y)
        clk[bit] = row.pin(x, FF_CLK)

    # sclk leaves: one bar each in the lower row, to two pins of each row
    y_bar = FF_CLK[1]
    leaf_a = []
    for leaf in range(4):
        bits = range(4 * leaf, 4 * leaf + 4)
        pen.box("met3", clk[bits[0]][0] - 0.185, y_bar - 0.17, clk[bits[-1]][0] + 0.185, y_bar + 0.17)
        for bit in bits:
            x, y = clk[bit]
            pen.via2(x, y_bar)
            pen.box("met2", x - 0.10, min(y, y_bar), x + 0.10, max(y, y_bar))
            pen.up(x, y, 2, li=False)
        x0 = clock_row.add("clkbuf_2", (4 * leaf + 3) * 9 - 3, 4)
        out_x, out_y = clock_row.pin(x0, LEAF_X)
        pen.up(out_x, out_y, 2, li=False)
        pen.box("met2", out_x - 0.10, out_y, out_x + 0.10, y_bar)
        pen.via2(out_x, y_bar)
        pen.label("met2", f"clk_leaf{leaf}", out_x, out_y + 0.60)
        a_x, a_y = clock_row.pin(x0, LEAF_A)
        pen.up(a_x, a_y, 2, li=False)
        leaf_a.append((a_x, a_y))

    # sclk root under the clock row, feeding the four leaves on a met3 bar
    y_root = -ROW - 0.70
    x0 = clock_row.add("clkbuf_8", 75, 11)
    root_x, root_y = clock_row.pin(x0, ROOT_X)
    pen.up(root_x, root_y, 2, li=False)
    for x, y in leaf_a + [(root_x, root_y)]:
        pen.box("met2", x - 0.10, y_root, x + 0.10, y)
        pen.via2(x, y_root)
    pen.box("met3", leaf_a[0][0] - 0.185, y_root - 0.17, leaf_a[-1][0] + 0.185, y_root + 0.17)
    sclk_x, sclk_y = clock_row.pin(x0, ROOT_A)
    pen.up(sclk_x, sclk_y, 1, li=False)
    pen.label("met1", "sclk", sclk_x, sclk_y)
    for row in (clock_row, lower, upper):
        row.fill()

    # the line's n well past the last column's tap
    width = CELLS * PITCH
    pen.box("nwell", width - 1.0, y_lk + g["p_bottom"] - 0.18, width + 0.40, y_vdd + 0.48)

    # supply rails and the straps that join each supply's rails
    for y in (-ROW, 0, ROW, 2 * ROW):
        pen.rail(y, 0, end + 2.40)
    pen.rail(y_lk, 0, end + 2.40)
    for x, rails in ((end + 0.90, (0, 2 * ROW, y_lk)), (end + 1.90, (-ROW, ROW))):
        pen.box("met2", x - 0.35, min(rails) - 0.24, x + 0.35, max(rails) + 0.24)
        for y in rails:
            for dx in (-0.16, 0.16):
                pen.square("via", x + dx, y, 0.075)

    # ports and probed nets
    pen.label("met1", "line_in", line_x, y_lk + line_y)
    pen.label("met1", "vc", 0.30, y_lk + g["y_vc"])
    pen.label("met1", "vdd_line", -5.80, y_vdd)
    pen.label("met1", "vdd_tap", PITCH + 0.50, y_lk - g["y_tap"])
    pen.label("met1", "vdd_samp", 0.30, ROW)
    pen.label("met1", "vss", -5.80, y_lk)
    probe_y = y_lk + (g["n_top"] + g["p_bottom"]) / 2
    pen.label("li", "pd", g["x_op"], probe_y)
    pen.label("li", "p16", 16 * PITCH + g["x_op"], probe_y)
    return layout, top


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
    view.save_image(str(png), 1200, 480)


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
