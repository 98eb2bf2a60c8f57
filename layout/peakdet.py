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

# Via cut, its half size, and the half sizes of the metals below and above it
VIAS = {
    1: ("via", 0.075, "met1", (0.16, 0.13), "met2", (0.16, 0.13)),
    2: ("via2", 0.1, "met2", (0.185, 0.185), "met3", (0.165, 0.165)),
    3: ("via3", 0.1, "met3", (0.19, 0.19), "met4", (0.165, 0.165)),
}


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

    def via(self, level, x, y):
        """A via between met<level> and the metal above, centred on (x, y)."""
        cut, half, lower, lower_half, upper, upper_half = VIAS[level]
        x, y = round(x, 2), round(y, 2)
        self.box(cut, x - half, y - half, x + half, y + half)
        self.box(lower, x - lower_half[0], y - lower_half[1], x + lower_half[0], y + lower_half[1])
        self.box(upper, x - upper_half[0], y - upper_half[1], x + upper_half[0], y + upper_half[1])

    def via1(self, x, y):
        self.via(1, x, y)

    def via2(self, x, y):
        self.via(2, x, y)

    def via3(self, x, y):
        self.via(3, x, y)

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


# Netlist of the drawn leaf
def read_subcircuits(path):
    """Each subcircuit of a SPICE file as its ports and element lines, continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    subcircuits, current = {}, None
    for text in lines:
        words = text.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            subcircuits[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current:
            subcircuits[current][1].append(words)
    return subcircuits


def flatten(subcircuits, name, mapping=None):
    """Kit devices of a subcircuit, its own subcircuits opened, with nets named at the top."""
    ports, elements = subcircuits[name]
    mapping = mapping or {port: port for port in ports}
    devices = []
    for words in elements:
        nets = [word for word in words[1:] if "=" not in word]
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        child = nets.pop()
        nets = [mapping.get(net, net) for net in nets]
        if child in subcircuits:
            child_ports = subcircuits[child][0]
            devices += flatten(subcircuits, child, dict(zip(child_ports, nets)))
        else:
            devices.append({"name": words[0], "model": child.replace("sky130_fd_pr__", ""), "nets": nets,
                            "w": float(params.get("w", 0)), "l": float(params.get("l", 0))})
    return devices


# Floorplan
# One row of device groups, each n-type on a substrate tap strip or p-type in its own n well,
# ordered by function so that every net stays short. Gates leave the row downwards and sources,
# drains and resistor ends upwards, each on met1 to a channel of met2 tracks. A net in both
# channels is joined by met3 across the row. The resistors hang below the row as long segments,
# because each extra segment adds a head resistance that LVS does not see. The MIM capacitors
# sit above the upper channel.
GROUPS = [
    ("n", ["xmb", "xmnd", "xcnl"]), ("p", ["xmpd", "xmpn", "xcpl"]),
    ("n", ["xmd1", "xm1a", "xm2a", "xm2b", "xm1b", "xmd2", "xm5", "xm7"]), ("p", ["xm3", "xm4", "xm6", "xdet"]),
    ("n", ["xdetn", "xcsn"]), ("p", ["xcsp"]), ("r", ["xrcr", "xrcw"]),
    ("n", ["xa1", "xa5", "xab3", "xab4", "xa2"]), ("p", ["xvs", "xvop", "xa3", "xa4", "xab1", "xab2"]),
    ("n", ["xvon", "xgcn"]), ("r", ["xrs"]), ("p", ["xgcp", "xgoff", "xmlim", "xmchg", "xgpp", "xgnp", "xtpp"]),
    ("n", ["xtpn", "xsn1", "xgpn", "xgnn", "xsn2", "xmska", "xmskb", "xsn3", "xmret", "xsn4", "xmbst", "xrdn"]),
    ("p", ["xrdp"]),
]
RINGS = [["xtpn", "xsn1"], ["xtpp"]]

# Split the tall devices, so that the row and its vertical wires stay short. A current source's
# fingers stay 7 um wide or more, in the model bin of the whole device, because a narrower bin
# moves its current by several percent. The decoupling devices only need their area.
FINGERS = {"xm5": 2, "xcpl": 2, "xcnl": 2}

# The T-switch middle nodes couple out's swing into Chold while writing, so they get tracks of
# their own between the supplies, with hold, and an empty track above midn. vm floats while its
# switches change over, and vsh carries the input to the shaper's other loads, so each lies
# between quiet or empty tracks.
SHIELDED = ["midp", "vss", "hold", "vdd", "midn", None, "vnl", "vpl", "vm", None, "vsh", None]
QUIET = ["vss", "vdd", "vnl", "vpl"]
SPACE = 1.2
JOG = 0.4
GROUP_SPACE = 1.5
TRACK = 0.7
SEGMENT = 40.0
RES_TOP = 6.0
RES_PITCH = 1.0


class Core(Drawing):
    """The peak detector's analog core with Chold."""

    def __init__(self, devices):
        super().__init__("peakdet_core")
        self.up, self.down, self.drops = [], [], []
        self.top = 0.0
        self.devices = {device["name"]: device for device in devices}

        # Any device missing from the floorplan joins a group of its own kind at the end
        listed = {name for _, names in GROUPS for name in names}
        groups = list(GROUPS)
        for kind in "npr":
            extra = [device["name"] for device in devices if device["name"] not in listed
                     and "mim" not in device["model"] and self.kind(device) == kind]
            if extra:
                groups.append((kind, extra))

        x = 0.0
        for kind, names in groups:
            names = [name for name in names if name in self.devices]
            if not names:
                continue
            if kind == "r":
                x = self.resistors(names, x + 1.0) + 1.0
                continue
            end = self.row(names, x)
            self.strip(x, end, "n" if kind == "p" else "p")
            if kind == "p":
                self.box("nwell", x - 0.4, -1.8, end + 0.4, self.well_top + 0.4)
            x = end + GROUP_SPACE
        self.width = x
        self.capacitors = [device for device in devices if "mim" in device["model"]]

    @staticmethod
    def kind(device):
        return "r" if "res" in device["model"] else device["model"][0]

    def row(self, names, x):
        """MOSFETs side by side from x, rings round their groups; returns the group's right edge."""
        self.well_top = 0.0
        x += 1.2
        for name in names:
            ring = next((ring for ring in RINGS if ring[0] == name), None)
            if ring:
                ring_left = x - 0.6
                x += 1.0
            x = self.device(self.devices[name], x) + SPACE
            closing = next((ring for ring in RINGS if ring[-1] == name), None)
            if closing:
                height = max(self.devices[member]["w"] / FINGERS.get(member, 1) for member in closing)
                ring_right = x - SPACE + 0.6
                self.ring(ring_left, ring_right, height + 0.6, self.devices[name]["model"][0])
                x = ring_right + 1.0 + SPACE
        return x - SPACE + 0.6

    def device(self, device, x):
        """One MOSFET, or its fingers in parallel, from x with its diffusion on y = 0."""
        kind, model = device["model"][0], device["model"]
        drain, gate, source, _ = device["nets"]
        fingers = FINGERS.get(device["name"], 1)
        width, length = device["w"] / fingers, device["l"]
        for finger in range(fingers):
            centre = x + length / 2 + 0.29
            points = self.mos(centre, width / 2, kind, width, length, lvt="lvt" in model, gate="bottom")

            # Step the source and drain wires apart before they rise, to cut their coupling
            for side, net in ((-1, source), (1, drain)):
                contact = points["s" if side < 0 else "d"][0]
                self.box("met1", contact - side * 0.115, width - 0.23, contact + side * (JOG + 0.115), width)
                self.up.append((contact + side * JOG, width, net, 0.23))
            self.down.append((points["g"][0], points["g"][1], gate, 0.23))
            self.top = max(self.top, width)
            self.well_top = max(self.well_top, width)
            x = centre + length / 2 + 0.29 + (SPACE if finger < fingers - 1 else 0)
        return x

    def ring(self, x0, x1, top, kind):
        """A guard ring of tap from the tap strip up to top, round x0 to x1."""
        implant = "psdm" if kind == "n" else "nsdm"
        for box in ((x0, -1.4, x0 + 0.4, top + 0.4), (x1, -1.4, x1 + 0.4, top + 0.4), (x0, top, x1 + 0.4, top + 0.4)):
            self.box("tap", *box)
            self.box(implant, box[0] - 0.125, box[1] - 0.125, box[2] + 0.125, box[3] + 0.125)
            self.box("li", *box)

        # Keep the contacts clear of the corners and of the strip's own
        self.cuts("licon", x0, -0.8, x0 + 0.4, top - 0.1, 0.17, 0.34, 0.12)
        self.cuts("licon", x1, -0.8, x1 + 0.4, top - 0.1, 0.17, 0.34, 0.12)
        self.cuts("licon", x0 + 0.5, top, x1 - 0.1, top + 0.4, 0.17, 0.34, 0.12)
        self.top = max(self.top, top + 0.4)

    def strip(self, x0, x1, kind):
        """A tap strip under a group, on li, joined to its rail by one met1 drop at its left end."""
        self.box("tap", x0, -1.4, x1, -1.0)
        self.box("psdm" if kind == "p" else "nsdm", x0 - 0.125, -1.525, x1 + 0.125, -0.875)
        self.box("li", x0, -1.4, x1, -1.0)
        self.cuts("licon", x0, -1.4, x1, -1.0, 0.17, 0.34, 0.12)
        self.box("mcon", x0 + 0.2, -1.285, x0 + 0.37, -1.115)
        self.box("met1", x0 + 0.14, -1.315, x0 + 0.43, -1.085)
        self.down.append((x0 + 0.285, -1.2, "vss" if kind == "p" else "vdd", 0.29))

    def resistors(self, names, x):
        """Each resistor as an even count of straight segments in series, both ends at the top."""
        x += 0.6
        for name in names:
            resistor = self.devices[name]
            count = 2 * math.ceil(resistor["l"] / (2 * SEGMENT))
            length = snap(resistor["l"] / count)
            bottom = RES_TOP - 2.08 - length
            self.res_bottom = min(getattr(self, "res_bottom", 0.0), bottom - 2.3)
            heads = []
            for index in range(count):
                heads.append(self.resistor(x + index * RES_PITCH, bottom, length))
                if index:
                    # Join each segment to the last, at alternate ends
                    end = 1 if index % 2 else 0
                    y = heads[index][end][1]
                    self.box("met1", x + (index - 1) * RES_PITCH - 0.125, y - 0.5, x + index * RES_PITCH + 0.125, y + 0.5)
            first, last = resistor["nets"][0], resistor["nets"][1]
            self.up.append((x, bottom + length + 2.05, first, 0.25))
            self.up.append((x + (count - 1) * RES_PITCH, bottom + length + 2.05, last, 0.25))
            x += count * RES_PITCH + 1.5
        return x - 1.5

    # Wiring
    def wire(self, ports):
        """Tracks for every net, met1 drops onto them, met3 links between the channels, port labels."""
        self.place_capacitor_columns()
        upper_terminals = [(x, net) for x, _, net, _ in self.up] + [(x, net) for x, _, net in self.drops]
        lower_terminals = [(x, net) for x, _, net, _ in self.down]
        links = self.links(upper_terminals, lower_terminals)
        links_at = [(x, net) for net, x in links.items()]
        upper = self.tracks(upper_terminals + links_at)
        lower = self.tracks(lower_terminals + links_at)
        upper_base, lower_base = self.top + 1.2, -2.4
        upper_y = {net: upper_base + index * TRACK for net, index in upper.items()}
        lower_y = {net: lower_base - index * TRACK for net, index in lower.items()}
        self.place_capacitors(max(upper_y.values()) + 1.8)
        if min(lower_y.values()) - 1.0 < getattr(self, "res_bottom", -1e9):
            sys.exit("the lower channel reaches the resistors' lower heads: lengthen SEGMENT")

        # Drop each terminal onto its track
        spans = {}
        for x, y, net, width in self.up:
            self.box("met1", x - width / 2, y - 0.1, x + width / 2, upper_y[net])
            self.via1(x, upper_y[net])
            spans.setdefault(("upper", net), []).append(x)
        for x, y, net, width in self.down:
            self.box("met1", x - width / 2, lower_y[net], x + width / 2, y + 0.1)
            self.via1(x, lower_y[net])
            spans.setdefault(("lower", net), []).append(x)
        for x, y, net in self.drops:
            self.box("met4", x - 0.2, upper_y[net] - 0.165, x + 0.2, y + 0.5)
            self.via3(x, upper_y[net])
            self.via2(x, upper_y[net])
            self.box("met3", x - 0.25, upper_y[net] - 0.25, x + 0.25, upper_y[net] + 0.25)
            spans.setdefault(("upper", net), []).append(x)

        # Join each net across the row on met3
        for net, x in links.items():
            self.box("met3", x - 0.15, lower_y[net], x + 0.15, upper_y[net])
            self.via2(x, lower_y[net])
            self.via2(x, upper_y[net])
            spans[("upper", net)].append(x)
            spans[("lower", net)].append(x)

        # Run the quiet nets along the whole channel, so that they shield the tracks between them
        for side, nets in (("upper", upper_y), ("lower", lower_y)):
            for net in QUIET:
                if net in nets:
                    spans[(side, net)] += [0.0, self.width]

        # Draw the tracks and label the ports on them
        for (side, net), xs in spans.items():
            y = (upper_y if side == "upper" else lower_y)[net]
            self.box("met2", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)
            if net in ports and (side == "lower" or net not in lower_y):
                self.label("met2", net, min(xs), y)

    def links(self, upper, lower):
        """Where each net in both channels crosses the row: inside both spans if they overlap, else
        at the end of the upper span nearest the lower one, clear of the MIM drops and other links."""
        taken = [x for x, _, _ in self.drops]
        places = {}
        for net in dict.fromkeys(net for _, net in upper):
            low = [x for x, other in lower if other == net]
            if not low:
                continue
            high = [x for x, other in upper if other == net]
            start, end = max(min(low), min(high)), min(max(low), max(high))
            x = (start + end) / 2 if start <= end else (max(high) if min(low) > max(high) else min(high))
            step = 0
            while any(abs(x + step - other) < 0.8 for other in taken):
                step = -step if step > 0 else 0.8 - step
            places[net] = round(x + step, 2)
            taken.append(x + step)
        return places

    def tracks(self, terminals):
        """Track index of each net in a channel: the shielded nets alone, the rest packed by span."""
        spans = {}
        for x, net in terminals:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        # A gap in the list stands for an empty track
        fixed = [net for net in SHIELDED if net is None or net in spans]
        index = {net: position for position, net in enumerate(fixed) if net}
        ends = []
        for net in sorted(spans, key=lambda net: spans[net][0]):
            if net in index:
                continue
            low, high = spans[net]
            free = next((track for track, end in enumerate(ends) if end < low - 1.5), None)
            if free is None:
                ends.append(high)
                free = len(ends) - 1
            ends[free] = high
            index[net] = free + len(fixed)
        return index

    def place_capacitor_columns(self):
        """Each MIM over the sources and drains of its top plate's net, none overlapping."""
        self.columns = []
        x = 0.0
        for capacitor in sorted(self.capacitors, key=self.capacitor_centre):
            x = max(x, self.capacitor_centre(capacitor) - capacitor["w"] / 2)
            self.columns.append((capacitor, x))
            x += capacitor["w"] + 4.0
        self.drops = [(x + capacitor["w"] / 2, 0.0, capacitor["nets"][0]) for capacitor, x in self.columns]
        self.drops += [(x + capacitor["w"] + 1.4, 0.0, capacitor["nets"][1]) for capacitor, x in self.columns]

    def capacitor_centre(self, capacitor):
        xs = [x for x, _, net, _ in self.up if net == capacitor["nets"][0]]
        return sum(xs) / len(xs) if xs else 0.0

    def place_capacitors(self, y):
        for capacitor, x in self.columns:
            self.mim(x, y, capacitor["w"], capacitor["l"])
        self.drops = [(x, y, net) for x, _, net in self.drops]


def main():
    root = Path(__file__).resolve().parent.parent
    subcircuits = read_subcircuits(root / "spice" / "peakdet.spice")
    ports = subcircuits["peakdet_core"][0] + ["hold"]

    # Draw, wire and write the core
    print("reading spice/peakdet.spice")
    core = Core(flatten(subcircuits, "peakdet_core"))
    core.wire(ports)
    output = root / "build" / "peakdet_core.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    core.write(str(output))
    print(f"wrote {output.relative_to(root)}: {len(core.devices)} devices")


if __name__ == "__main__":
    main()
