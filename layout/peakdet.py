#!/usr/bin/env python3
"""Peak detector layout"""
import math
import sys
from pathlib import Path

import gdstk

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "met1label": (68, 5), "met2label": (69, 5), "met3label": (70, 5),
    "met4label": (71, 5),
}
GRID = 0.005


def snap(value):
    """A coordinate on the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    """Rectangles and labels of one cell."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        layer_number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer_number, datatype=datatype))

    def label(self, metal, text, x, y):
        layer_number, datatype = LAYERS[f"{metal}label"]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=datatype))

    def cuts(self, layer, x0, y0, x1, y1, size, pitch, margin):
        """An array of square cuts centred in a box, at least margin from its edges."""
        columns = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)

    # Contacts and vias
    def li_met1(self, x0, y0, x1, y1):
        self.box("li", x0, y0, x1, y1)
        self.cuts("mcon", x0, y0, x1, y1, 0.17, 0.36, 0.0)
        self.box("met1", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)

    def via1(self, x, y):
        """A via between met1 and met2 centred on (x, y)."""
        self.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.box("met2", x - 0.16, y - 0.13, x + 0.16, y + 0.13)

    def via2(self, x, y):
        """A via between met2 and met3 centred on (x, y)."""
        self.box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        """A via between met3 and met4 centred on (x, y)."""
        self.box("via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.box("met3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    # Devices
    def mos(self, x, y, kind, w, l, lvt=False, gate="top"):
        """One-finger MOSFET centred on (x, y), gate along y; returns its terminal points on met1."""
        half_l, half_w = l / 2, w / 2
        reach = half_l + 0.29
        self.box("diff", x - reach, y - half_w, x + reach, y + half_w)
        self.box("nsdm" if kind == "n" else "psdm", x - reach - 0.125, y - half_w - 0.125,
                 x + reach + 0.125, y + half_w + 0.125)

        # Source and drain contacts
        terminals = {}
        for side, name in ((-1, "s"), (1, "d")):
            inner = x + side * (half_l + 0.06)
            outer = x + side * (half_l + 0.23)
            self.box("li", inner, y - half_w - 0.02, outer, y + half_w + 0.02)
            self.cuts("licon", min(inner, outer), y - half_w, max(inner, outer), y + half_w, 0.17, 0.34, 0.06)
            self.cuts("mcon", min(inner, outer), y - half_w, max(inner, outer), y + half_w, 0.17, 0.36, 0.06)
            metal_inner = x + side * (half_l + 0.03)
            metal_outer = x + side * (half_l + 0.26)
            self.box("met1", metal_inner, y - half_w, metal_outer, y + half_w)
            terminals[name] = ((metal_inner + metal_outer) / 2, y)

        # Gate with its contact head
        offset = 0.275 if kind == "n" else 0.32
        head = max(half_l, 0.165)
        sides = (1, -1) if gate == "both" else ((1,) if gate == "top" else (-1,))
        top = y + half_w + (offset + 0.165 if 1 in sides else 0.13)
        bottom = y - half_w - (offset + 0.165 if -1 in sides else 0.13)
        self.box("poly", x - half_l, bottom, x + half_l, top)
        for side in sides:
            centre = y + side * (half_w + offset)
            self.box("poly", x - head, centre - 0.165, x + head, centre + 0.165)
            count = max(1, int((2 * head - 0.17 - 0.16) / 0.34 + 1e-6) + 1)
            left = x - ((count - 1) * 0.34 + 0.17) / 2
            for index in range(count):
                self.box("licon", left + index * 0.34, centre - 0.085, left + index * 0.34 + 0.17, centre + 0.085)
            self.box("npc", left - 0.1, centre - 0.185, left + (count - 1) * 0.34 + 0.27, centre + 0.185)
            self.box("li", x - head, centre - 0.085, x + head, centre + 0.085)
            self.cuts("mcon", x - head, centre - 0.085, x + head, centre + 0.085, 0.17, 0.36, 0.1)
            reach_metal = max(head - 0.02, 0.185)
            self.box("met1", x - reach_metal, centre - 0.115, x + reach_metal, centre + 0.115)
            terminals["g" if side == sides[0] else "g2"] = (x, centre)

        # Well and threshold implants
        if kind == "p":
            self.box("nwell", x - reach - 0.18, min(bottom - 0.015, y - half_w - 0.18),
                     x + reach + 0.18, max(top + 0.015, y + half_w + 0.18))
        if lvt:
            self.box("lvtn", x - half_l - 0.18, y - half_w - 0.18, x + half_l + 0.18, y + half_w + 0.18)
        return terminals

    def tap(self, x, y, kind, length=1.0):
        """A substrate (p) or well (n) tap centred on (x, y), horizontal; returns its met1 point."""
        half = length / 2
        self.box("tap", x - half, y - 0.2, x + half, y + 0.2)
        self.box("psdm" if kind == "p" else "nsdm", x - half - 0.125, y - 0.325, x + half + 0.125, y + 0.325)
        self.cuts("licon", x - half, y - 0.2, x + half, y + 0.2, 0.17, 0.34, 0.12)
        self.box("li", x - half + 0.05, y - 0.085, x + half - 0.05, y + 0.085)
        self.cuts("mcon", x - half + 0.05, y - 0.085, x + half - 0.05, y + 0.085, 0.17, 0.36, 0.06)
        self.box("met1", x - half + 0.02, y - 0.115, x + half - 0.02, y + 0.115)
        if kind == "n":
            self.box("nwell", x - half - 0.18, y - 0.38, x + half + 0.18, y + 0.38)
        return (x, y)

    def resistor(self, x, y, length):
        """A res_high_po_0p35 body of the given length along y from (x, y); returns both heads on met1."""
        bottom, top = y, y + length
        self.box("polyres", x - 0.175, bottom, x + 0.175, top)
        self.box("poly", x - 0.175, bottom - 2.08, x + 0.175, top + 2.08)
        self.box("rpm", x - 0.635, bottom - 2.28, x + 0.635, top + 2.28)
        self.box("psdm", x - 0.285, bottom - 2.19, x + 0.285, top + 2.19)
        self.box("npc", x - 0.27, bottom - 2.175, x + 0.27, top + 2.175)
        heads = []
        for start, sign in ((top, 1), (bottom, -1)):
            self.box("licon", x - 0.095, start + sign * 0.0, x + 0.095, start + sign * 2.0)
            self.box("li", x - 0.175, start - sign * 0.08, x + 0.175, start + sign * 2.08)
            self.cuts("mcon", x - 0.085, min(start, start + sign * 2.0), x + 0.085,
                      max(start, start + sign * 2.0), 0.17, 0.36, 0.0)
            self.box("met1", x - 0.125, start - sign * 0.055, x + 0.125, start + sign * 2.05)
            heads.append((x, start + sign * 1.0))
        return heads

    def mim(self, x, y, w, l):
        """A cap_mim_m3_1 of w by l with its lower left corner of capm at (x, y); returns top and bottom on met4."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.2, y - 0.2, x + w + 1.66, y + l + 0.2)
        self.cuts("via3", x, y, x + w, y + l, 0.2, 0.4, 0.3)
        self.box("met4", x + 0.195, y + 0.195, x + w - 0.195, y + l - 0.195)
        self.cuts("via3", x + w + 1.3, y, x + w + 1.5, y + l, 0.2, 0.4, 0.1)
        self.box("met4", x + w + 1.16, y - 0.14, x + w + 1.64, y + l + 0.14)
        return (x + w / 2, y + l / 2), (x + w + 1.4, y + l / 2)

    def write(self, path):
        library = gdstk.Library()
        library.add(self.cell)
        library.write_gds(path)
