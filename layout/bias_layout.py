# ---------------------------------------------------------------
# bias_layout.py   drawn leaf blocks of the macro
# ---------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18),
    "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "rpm": (86, 20), "capm": (89, 44),
}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# contact and via squares: size, spacing, enclosure by the layer below and above
CUTS = {
    "licon": (0.17, 0.17),
    "mcon":  (0.17, 0.19),
    "via1":  (0.15, 0.17),
    "via2":  (0.20, 0.20),
    "via3":  (0.20, 0.20),
}
STACK = [("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")]
ENCLOSE = {"mcon": (0.06, 0.06), "via1": (0.085, 0.085), "via2": (0.085, 0.065), "via3": (0.09, 0.065)}

SD = 0.29          # source and drain strip between fingers
GATE_GAP = 0.30    # diffusion to gate bar
GATE_BAR = 0.45
STRIP = 0.32       # metal over a source or drain strip
ISLAND_GAP = 0.7   # keeps implants of neighbouring islands 0.45 um apart


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYERS[layer])
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def label(self, layer, x1, y1, x2, y2, net):
        self.cell.shapes(self.layout.layer(*PIN[layer])).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(net, snap((x1 + x2) / 2), snap((y1 + y2) / 2)))

    def cuts(self, cut, x1, y1, x2, y2):
        """Fills a rectangle with a centred array of cut squares."""
        size, space = CUTS[cut]
        count_x = max(1, int((x2 - x1 - size) / (size + space) + 1e-6) + 1)
        count_y = max(1, int((y2 - y1 - size) / (size + space) + 1e-6) + 1)
        start_x = snap((x1 + x2 - count_x * size - (count_x - 1) * space) / 2)
        start_y = snap((y1 + y2 - count_y * size - (count_y - 1) * space) / 2)
        if count_x * count_y == 1:
            self.box(cut, start_x, start_y, start_x + size, start_y + size)
            return
        pitch = size + space
        self.cell.insert(db.DCellInstArray(self.cut_cell(cut).cell_index(), db.DTrans(db.DVector(start_x, start_y)),
                                           db.DVector(pitch, 0), db.DVector(0, pitch), count_x, count_y))

    def cut_cell(self, cut):
        """One cut square at the origin, placed as arrays so the GDS stays small."""
        name = "cut_" + cut
        if self.layout.has_cell(name):
            return self.layout.cell(name)
        cell = self.layout.create_cell(name)
        size, _ = CUTS[cut]
        cell.shapes(self.layout.layer(*LAYERS[cut])).insert(db.DBox(0, 0, size, size))
        return cell

    def via(self, x1, y1, x2, y2, bottom, top):
        """One cut a level at the rectangle's centre, from one metal up to
        another, with pads that cover the rectangle."""
        names = [layer for layer, _, _ in STACK] + ["met4"]
        for lower, cut, upper in STACK[names.index(bottom):names.index(top)]:
            size, _ = CUTS[cut]
            low, high = ENCLOSE[cut]
            inner = max(low, high)
            width = max(x2 - x1, size + 2 * inner)
            height = max(y2 - y1, size + 2 * inner)
            if lower == "met3" or upper == "met3":
                width, height = max(width, 0.5), max(height, 0.5)
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(lower, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
            self.box(upper, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
            self.cuts(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)


# ---------------------------------------------------------------
# devices
# ---------------------------------------------------------------

class Mos:
    """Fingers on one diffusion, source and drain strips on met1 and the
    gates joined by poly bars above the diffusion. gates gives a net a
    finger where a row holds more than one gate net: each run of like
    fingers gets its own bar, an end run on its outer strip's net is tied
    to that strip, and every other net is joined by a met2 line above the
    bars (gate_lines, net to height)."""

    def __init__(self, sheet, x, y, kind, width, length, nets, gates=None):
        self.sheet, self.x, self.y = sheet, x, y
        self.width, self.length, self.nets = width, length, nets
        fingers = len(nets) - 1
        self.right = x + fingers * (SD + length) + SD
        self.strips = [x + k * (SD + length) + SD / 2 for k in range(fingers + 1)]
        self.gates = gates or [None] * fingers

        # diffusion and implants
        sheet.box("diff", x, y, self.right, y + width)
        implant = "psdm" if kind in ("p", "plvt") else "nsdm"
        sheet.box(implant, x - 0.125, y - 0.125, self.right + 0.125, y + width + 0.125)
        if kind in ("nlvt", "plvt"):
            sheet.box("lvtn", x - ISLAND_GAP / 2 - 0.02, y - 0.18, self.right + ISLAND_GAP / 2 + 0.02, y + width + GATE_GAP)

        # fingers
        bar_bottom = y + width + GATE_GAP
        self.bar_top = bar_bottom + GATE_BAR
        middle = (bar_bottom + self.bar_top) / 2
        self.gate_y = middle
        for k in range(fingers):
            left = x + SD + k * (SD + length)
            sheet.box("poly", left, y - 0.15, left + length, self.bar_top)

        # gate bars, one a run of like fingers
        sheet.box("npc", x + SD - 0.1, middle - 0.185, self.right - SD + 0.1, middle + 0.185)
        runs = []
        for k, net in enumerate(self.gates):
            if runs and runs[-1][0] == net:
                runs[-1][2] = k
            else:
                runs.append([net, k, k])
        self.gate_runs = []
        for net, k1, k2 in runs:
            first = x + SD + k1 * (SD + length)
            last = x + SD + k2 * (SD + length) + length
            sheet.box("poly", first, bar_bottom, last, self.bar_top)
            sheet.cuts("licon", first + 0.1, middle - 0.085, last - 0.1, middle + 0.085)
            sheet.box("li", first, middle - 0.085, last, middle + 0.085)
            sheet.cuts("mcon", first + 0.12, middle - 0.085, last - 0.12, middle + 0.085)
            sheet.box("met1", first, middle - 0.145, last, middle + 0.145)
            self.gate_runs.append((net, first, last))

        # ties and lines of a row with several gate nets
        self.gate_lines = {}
        if len(runs) > 1:
            for index, (net, k1, k2) in enumerate(runs):
                if k1 == 0 and net == nets[0] or k2 == fingers - 1 and net == nets[-1]:
                    edge = self.strips[0] if k1 == 0 and net == nets[0] else self.strips[-1]
                    sheet.box("met1", edge - STRIP / 2, y + width - 0.3, edge + STRIP / 2, middle + 0.145)
                    continue
                if net not in self.gate_lines:
                    self.gate_lines[net] = middle + 0.75 * (len(self.gate_lines) + 1)
                _, first, last = self.gate_runs[index]
                centre = (first + last) / 2
                sheet.box("met1", centre - 0.16, middle, centre + 0.16, self.gate_lines[net])
                drop(sheet, centre, self.gate_lines[net])
            for net, line in self.gate_lines.items():
                xs = [(first + last) / 2 for run, first, last in self.gate_runs if run == net]
                sheet.box("met2", min(xs) - 0.16, line - 0.16, max(xs) + 0.16, line + 0.16)
                self.bar_top = max(self.bar_top, line + 0.16)

        # source and drain strips
        for strip in self.strips:
            sheet.cuts("licon", strip - 0.085, y + 0.12, strip + 0.085, y + width - 0.12)
            sheet.box("li", strip - 0.085, y + 0.02, strip + 0.085, y + width - 0.02)
            sheet.cuts("mcon", strip - 0.085, y + 0.1, strip + 0.085, y + width - 0.1)
            sheet.box("met1", strip - STRIP / 2, y, strip + STRIP / 2, y + width)


def dummy(sheet, x, y, kind, width, length, rail):
    """One finger at a row end, gate strapped to its source and drain."""
    device = Mos(sheet, x, y, kind, width, length, [rail, rail])
    for strip in device.strips:
        sheet.box("met1", strip - STRIP / 2, y + width - 0.3, strip + STRIP / 2, device.gate_y + 0.145)
    return device


def poly_resistor(sheet, x, y, width, length):
    """res_high_po along y from (x, y), its body between two 2.08 um heads.
    Implants are drawn over the whole group. Returns the head centres."""
    head = 2.08
    body_bottom, body_top = y + head, y + head + length
    sheet.box("poly", x, y, x + width, body_top + head)
    sheet.box("polyres", x, body_bottom, x + width, body_top)
    centres = []
    columns = max(1, int((width - 0.38) / 0.5 + 1e-6) + 1)
    for end_bottom in (y + 0.04, body_top + 0.04):
        end_top = end_bottom + 2.0
        for c in range(columns):
            if columns > 1:
                left = x + 0.095 + c * (width - 0.38) / (columns - 1)
            else:
                left = x + width / 2 - 0.095
            sheet.box("licon", left, end_bottom, left + 0.19, end_top)
        sheet.box("li", x, end_bottom - 0.08, x + width, end_top + 0.08)
        sheet.cuts("mcon", x + 0.1, end_bottom, x + width - 0.1, end_top)
        sheet.box("met1", x + 0.05, end_bottom - 0.05, x + width - 0.05, end_top + 0.05)
        centres.append((x + width / 2, (end_bottom + end_top) / 2))
    return centres


def resistor_group(sheet, x, y, width, length, count, gap=0.6):
    """Segments side by side under one rpm, psdm and npc."""
    heads = [poly_resistor(sheet, x + k * (width + gap), y, width, length) for k in range(count)]
    right = x + count * width + (count - 1) * gap
    top = y + 4.16 + length
    sheet.box("rpm", x - 0.2, y - 0.2, right + 0.2, top + 0.2)
    sheet.box("psdm", x - 0.11, y - 0.11, right + 0.11, top + 0.11)
    sheet.box("npc", x - 0.095, y - 0.095, right + 0.095, top + 0.095)
    return heads, right


def bridge(sheet, head_a, head_b):
    """met1 between two heads at one height."""
    (xa, y), (xb, _) = head_a, head_b
    sheet.box("met1", xa, y - 0.9, xb, y + 0.9)


def tap_ring(sheet, x1, y1, x2, y2, kind):
    """Substrate (p) or well (n) tap ring on li, 0.29 um wide, centred on the
    edges of the given rectangle."""
    implant = "nsdm" if kind == "n" else "psdm"
    half = 0.145
    sides = [(x1 - half, y1 - half, x2 + half, y1 + half), (x1 - half, y2 - half, x2 + half, y2 + half),
             (x1 - half, y1 - half, x1 + half, y2 + half), (x2 - half, y1 - half, x2 + half, y2 + half)]
    for left, bottom, right, top in sides:
        sheet.box("tap", left, bottom, right, top)
        sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)
        sheet.box("li", left + 0.06, bottom + 0.06, right - 0.06, top - 0.06)
    sheet.cuts("licon", x1 + 0.4, y1 - 0.085, x2 - 0.4, y1 + 0.085)
    sheet.cuts("licon", x1 + 0.4, y2 - 0.085, x2 - 0.4, y2 + 0.085)
    sheet.cuts("licon", x1 - 0.085, y1 + 0.4, x1 + 0.085, y2 - 0.4)
    sheet.cuts("licon", x2 - 0.085, y1 + 0.4, x2 + 0.085, y2 - 0.4)


def mim(sheet, x, y, width, length):
    """cap_mim_m3_1 with its capm at (x, y). The bottom plate (met3) reaches
    0.14 um around it and the top plate (met4) covers the via3 array."""
    sheet.box("capm", x, y, x + width, y + length)
    sheet.box("met3", x - 0.14, y - 0.14, x + width + 0.14, y + length + 0.14)
    sheet.box("met4", x + 0.2, y + 0.2, x + width - 0.2, y + length - 0.2)
    sheet.cuts("via3", x + 0.34, y + 0.34, x + width - 0.34, y + length - 0.34)


# ---------------------------------------------------------------
# wiring
# ---------------------------------------------------------------

def drop(sheet, x, y, bottom="met1", top="met2"):
    sheet.via(x - 0.16, y - 0.16, x + 0.16, y + 0.16, bottom, top)


class Spines:
    """Vertical met1, one a net, in a channel right of the devices. Every
    horizontal run is met2, so the two never cross on one layer."""

    def __init__(self, sheet, nets, x, pitch=0.8):
        self.sheet = sheet
        self.x = {net: x + k * pitch for k, net in enumerate(nets)}
        self.right = x + (len(nets) - 1) * pitch + 0.16
        self.bottom, self.top = {}, {}
        self.runs = []

    def run(self, net, x, y):
        """met2 from x to the net's spine, with a via onto it."""
        spine = self.x[net]
        left, right = min(x, spine) - 0.16, max(x, spine) + 0.16
        self.sheet.box("met2", left, y - 0.16, right, y + 0.16)
        drop(self.sheet, spine, y)
        self.runs.append((left, right, y))
        self.bottom[net] = min(self.bottom.get(net, y), y - 0.16)
        self.top[net] = max(self.top.get(net, y), y + 0.16)

    def free(self, left, right, low, high):
        """Lowest height in [low, high] where a met2 run over [left, right]
        keeps 0.3 um from every other run."""
        y = low
        while y <= high:
            if all(abs(y - other) > 0.62 or r < left - 0.3 or l > right + 0.3 for l, r, other in self.runs):
                return y
            y += 0.1
        raise ValueError("no free track between %.2f and %.2f" % (low, high))

    def hang(self, points, tracks):
        """Each (x, y, net) down on met1 to its net's track, the tracks to the
        spines."""
        leftmost = {}
        for x, y, net in points:
            if net not in tracks:
                continue
            self.sheet.box("met1", x - STRIP / 2, tracks[net] - 0.16, x + STRIP / 2, y)
            drop(self.sheet, x, tracks[net])
            leftmost[net] = min(leftmost.get(net, x), x)
        for net, x in leftmost.items():
            self.run(net, x, tracks[net])

    def strap(self, devices, tracks):
        self.hang([(x, d.y + 0.1, net) for d in devices for x, net in zip(d.strips, d.nets)], tracks)

    def gate(self, devices, net):
        """Joins the gate bars of islands on one gate and runs them to the spine."""
        first, last = devices[0], devices[-1]
        y = first.gate_y
        self.sheet.box("met1", first.x + SD, y - 0.145, last.right - SD, y + 0.145)
        x = first.x + SD + 0.16
        drop(self.sheet, x, y)
        self.run(net, x, y)

    def tie(self, net, x, y):
        """A tap ring's li up to met2 and on to the spine."""
        self.sheet.via(x - 0.16, y - 0.16, x + 0.16, y + 0.16, "li", "met2")
        self.run(net, x, y)

    def plates(self, cap, bottom_net, top_net):
        """Bottom plate out through a met3 tab, top plate through a met4 tongue
        to a met3 island at least 1.34 um from any capm."""
        x, y, width, length = cap
        edge = x + width + 0.14
        low, high = y + 2.0, y + length - 2.0
        tab_y = self.free(self.x[bottom_net], edge + 1.0, low, high)
        self.sheet.box("met3", edge - 0.1, tab_y - 0.5, edge + 1.3, tab_y + 0.5)
        self.sheet.via(edge + 0.8, tab_y - 0.16, edge + 1.12, tab_y + 0.16, "met2", "met3")
        self.run(bottom_net, edge + 0.96, tab_y)
        top_y = self.free(self.x[top_net], edge + 3.2, tab_y + 1.7, high)
        island = edge + 3.0
        self.sheet.box("met4", x + width - 1.0, top_y - 0.5, island + 0.4, top_y + 0.5)
        self.sheet.via(island - 0.2, top_y - 0.2, island + 0.2, top_y + 0.2, "met2", "met4")
        self.run(top_net, island, top_y)

    def finish(self, ports, margin=1.0):
        bottom = min(self.bottom.values()) - margin
        top = max(self.top.values()) + margin
        for net, x in self.x.items():
            self.sheet.box("met1", x - 0.16, bottom, x + 0.16, top)
            if net in ports:
                self.sheet.label("met1", x - 0.16, bottom, x + 0.16, bottom + 0.6, net)


def tracks_below(y, nets, pitch=0.8, gap=0.7):
    """Heights of one met2 track a net under a row at y."""
    return {net: y - gap - k * pitch for k, net in enumerate(nets)}


# ---------------------------------------------------------------
# bias_startup
# ---------------------------------------------------------------

def draw_startup(layout):
    sheet = Sheet(layout, "bias_startup")
    x0 = 2.0

    # nfets: release, kick, seed and drain, then the N pull-down and the PD
    # inverter's nfet half a micron higher, so that their PD gate run clears
    # the N gate run of kick and seed
    base = 6.0
    low = tracks_below(base, ["VSS", "N", "KICK", "DRAIN", "SEED", "VDD"])
    release = Mos(sheet, x0, base, "n", 5.0, 0.5, ["N", "VSS", "N"])
    kick = Mos(sheet, release.right + ISLAND_GAP, base, "n", 1.0, 1.0, ["KICK", "VSS", "DRAIN"])
    seed = Mos(sheet, kick.right + ISLAND_GAP, base, "n", 1.0, 1.0, ["VDD", "SEED"])
    hold = Mos(sheet, seed.right + ISLAND_GAP, base + 0.5, "n", 1.0, 1.0, ["N", "VSS"])
    inv_n = Mos(sheet, hold.right + ISLAND_GAP, base + 0.5, "n", 1.0, 0.5, ["VSS", "PDB"])
    ring_n = (x0 - 1.0, min(low.values()) - 0.8, inv_n.right + 1.0, release.bar_top + 1.0)
    tap_ring(sheet, *ring_n, "p")

    # the PD inverter's pfet in an n-well of its own, PDB on a track between
    # the VSS track and the row
    pd_tracks = dict(low, PDB=base)
    inv_p = Mos(sheet, ring_n[2] + 3.0, base + 0.5, "p", 1.0, 0.5, ["PDB", "VDD"])
    ring_i = (inv_p.x - 1.0, ring_n[1], inv_p.right + 1.0, inv_p.bar_top + 1.0)
    tap_ring(sheet, *ring_i, "n")
    sheet.box("nwell", ring_i[0] - 0.45, ring_i[1] - 0.45, ring_i[2] + 0.45, ring_i[3] + 0.45)

    # pull-up pfets and the series cut in their own n-well, the cut a micron
    # lower, so that its PD gate run clears the pull-up's gate run
    base_p = ring_n[3] + 4.5
    high = tracks_below(base_p, ["N", "VDD"])
    pull = Mos(sheet, x0, base_p, "p", 0.55, 20.0, ["N", "PL", "PU"])
    cut = Mos(sheet, pull.right + ISLAND_GAP, base_p - 1.0, "p", 1.0, 1.0, ["PU", "VDD"])
    sheet.box("met1", pull.strips[-1] - STRIP / 2, base_p - 0.2, cut.strips[0] + STRIP / 2, base_p + 0.2)
    ring_p = (x0 - 1.0, min(high.values()) - 0.8, cut.right + 1.0, pull.bar_top + 1.0)
    tap_ring(sheet, *ring_p, "n")
    sheet.box("nwell", ring_p[0] - 0.45, ring_p[1] - 0.45, ring_p[2] + 0.45, ring_p[3] + 0.45)

    # wiring
    spines = Spines(sheet, ["SENSE", "KICK", "DRAIN", "SEED", "VSS", "N", "VDD", "PD", "PDB"],
                    max(seed.right, cut.right) + 3.0)
    spines.strap([release, kick, seed], low)
    spines.gate([release], "SENSE")
    spines.gate([kick, seed], "N")
    spines.tie("VSS", ring_n[0], low["VSS"])
    spines.strap([hold, inv_n, inv_p], pd_tracks)
    spines.gate([hold, inv_n, inv_p], "PD")
    spines.tie("VDD", ring_i[0], low["VDD"])
    spines.strap([pull, cut], high)
    spines.gate([pull], "VSS")
    spines.gate([cut], "PD")
    spines.tie("VDD", ring_p[0], high["VDD"])

    # fast-ramp lift on N
    cap = (spines.right + 4.0, ring_n[1], 10.0, 10.0)
    mim(sheet, *cap)
    spines.plates(cap, "N", "VDD")
    spines.finish(["VDD", "VSS", "KICK", "SENSE", "SEED", "DRAIN", "PD", "PDB"])
    return sheet


# ---------------------------------------------------------------
# bias_core
# ---------------------------------------------------------------

FINGER    = 10.0     # every core MOS finger
L_MIRROR  = 2.0      # pfet mirror, M1 and its half copy
L_CASCODE = 1.0      # pfet cascodes, M2 and the follower
R_WIDTH   = 1.41     # R segments and Rz
R_LENGTH  = 28.9
RB_WIDTH  = 0.69
RB_LENGTH = 25.0     # four in series
RZ_LENGTH = 15.0     # two in series
CY_SIDE   = 70.0
CD_SIDE   = 60.0

# common-centroid finger orders, one net a source or drain strip, each row
# ending in a dummy finger on its rail at both sides
REFERENCE = ["VSS", "VSS", "Y", "VSS", "VPC", "VSS", "Y", "VSS", "Y", "VSS", "VPC", "VSS", "Y", "VSS", "VSS"]
PAIR      = ["X", "X", "D", "X", "D", "X", "X"]
MIRROR    = [["VDD", "AD", "VDD", "AY", "VDD", "AD", "VDD"],     # lower row, D Y Y D
             ["VDD", "AY", "VDD", "AD", "VDD", "AY", "VDD"]]     # upper row, Y D D Y
CASCODE   = [["VDD", "AY", "Y", "AY"], ["AD", "D", "AD", "D", "AD"], ["AY", "Y", "AY", "VDD"]]


def matched_row(sheet, x, y, kind, length, islands, gate, rail):
    """Islands left to right on one gate net. The first and last fingers of
    the row are dummies, their gates tied to the rail strips at the ends."""
    devices = []
    for k, nets in enumerate(islands):
        gates = [gate] * (len(nets) - 1)
        if k == 0:
            gates[0] = rail
        if k == len(islands) - 1:
            gates[-1] = rail
        left = devices[-1].right + ISLAND_GAP if devices else x
        devices.append(Mos(sheet, left, y, kind, FINGER, length, nets, gates))
    return devices


def row_width(islands, length):
    fingers = sum(len(nets) - 1 for nets in islands)
    return fingers * (SD + length) + len(islands) * SD + (len(islands) - 1) * ISLAND_GAP


def gate_line(sheet, spines, devices, net):
    """Joins a row's bars of one gate net on met1 and runs the gate line of
    its last island to the spine."""
    spans = [(first, last) for device in devices for run, first, last in device.gate_runs if run == net]
    y = devices[0].gate_y
    sheet.box("met1", spans[0][0], y - 0.145, spans[-1][1], y + 0.145)
    device = next(device for device in reversed(devices) if net in device.gate_lines)
    x = max((first + last) / 2 for run, first, last in device.gate_runs if run == net)
    spines.run(net, x, device.gate_lines[net])


def isolated(sheet, devices, bottom, body, tracks, rings):
    """A p-well ring on the body net around the devices, in deep n-well with
    an n-well ring on VDD over its edge. Returns the deep n-well."""
    well_ring = (devices[0].x - 1.0, bottom, devices[-1].right + 1.0, max(d.bar_top for d in devices) + 1.0)
    tap_ring(sheet, *well_ring, "p")
    deep = (well_ring[0] - 2.2, well_ring[1] - 2.2, well_ring[2] + 2.2, well_ring[3] + 2.2)
    sheet.box("dnwell", *deep)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    for side in [(outer[0], outer[1], outer[0] + 1.43, outer[3]), (outer[2] - 1.43, outer[1], outer[2], outer[3]),
                 (outer[0], outer[1], outer[2], outer[1] + 1.43), (outer[0], outer[3] - 1.43, outer[2], outer[3])]:
        sheet.box("nwell", *side)
    n_ring = (deep[0] + 0.315, deep[1] + 0.315, deep[2] - 0.315, deep[3] - 0.315)
    tap_ring(sheet, *n_ring, "n")
    rings += [(body, well_ring, tracks), ("VDD", n_ring, tracks)]
    return deep


def band_base(previous_top, nets, clearance=1.0):
    """Row height that leaves its tracks and tap ring clear of the band below."""
    return previous_top + clearance + 0.8 + 0.7 + 0.8 * (len(nets) - 1)


def draw_core(layout):
    sheet = Sheet(layout, "bias_core")
    x0 = 3.0
    points = []
    rings = []
    gates = []
    lines = []

    # resistors: R with end dummies, Rb and Rz
    r_nets = ["X", "VSS", "VPB", "VPC", "DZ", "VDD"]
    base = band_base(0.0, r_nets)
    r_tracks = tracks_below(base, r_nets)
    r_heads, r_right = resistor_group(sheet, x0, base, R_WIDTH, R_LENGTH, 10)
    b_heads, b_right = resistor_group(sheet, r_right + 1.5, base, RB_WIDTH, RB_LENGTH, 4)
    z_heads, z_right = resistor_group(sheet, b_right + 1.5, base, R_WIDTH, RZ_LENGTH, 2)
    for k in range(1, 8):
        end = 1 if k % 2 else 0
        bridge(sheet, r_heads[k][end], r_heads[k + 1][end])
    for k in range(3):
        end = 1 if k % 2 == 0 else 0
        bridge(sheet, b_heads[k][end], b_heads[k + 1][end])
    bridge(sheet, z_heads[0][1], z_heads[1][1])
    for ends in (r_heads[0], r_heads[9]):
        (x, bottom), (_, top) = ends
        sheet.box("met1", x - R_WIDTH / 2 + 0.05, bottom, x + R_WIDTH / 2 - 0.05, top)
    r_points = [(r_heads[1][0], "X"), (r_heads[8][0], "VSS"), (r_heads[0][0], "VSS"), (r_heads[9][0], "VSS"),
                (b_heads[0][0], "VPB"), (b_heads[3][0], "VPC"), (z_heads[0][0], "DZ"), (z_heads[1][0], "VDD")]
    ring = (x0 - 1.0, min(r_tracks.values()) - 0.8, z_right + 1.0, base + 4.16 + R_LENGTH + 1.0)
    tap_ring(sheet, *ring, "p")
    rings.append(("VSS", ring, r_tracks))
    points.append(([(x, y, net) for (x, y), net in r_points], r_tracks))

    # M1 and its half copy in one common-centroid row
    n_nets = ["VSS", "Y", "VPC"]
    base = band_base(ring[3], n_nets)
    n_tracks = tracks_below(base, n_nets)
    reference = matched_row(sheet, x0, base, "n", L_MIRROR, [REFERENCE], "X", "VSS")
    ring = (x0 - 1.0, min(n_tracks.values()) - 0.8, reference[-1].right + 1.0, reference[0].bar_top + 1.0)
    tap_ring(sheet, *ring, "p")
    rings.append(("VSS", ring, n_tracks))
    points.append((reference, n_tracks))
    lines.append((reference, "X"))

    # M2 and the follower, each in a p-well on its source, isolated by deep
    # n-well. M2's gate line crosses the follower 0.75 um above its gate run.
    m_nets = ["X", "D", "VPB", "VDD"]
    base = band_base(ring[3] + 3.0, m_nets)
    m_tracks = tracks_below(base, m_nets)
    m2 = matched_row(sheet, x0 + 3.6, base, "nlvt", L_CASCODE, [PAIR], "Y", "X")
    deep_m2 = isolated(sheet, m2, min(m_tracks.values()) - 0.8, "X", m_tracks, rings)
    points.append((m2, m_tracks))
    lines.append((m2, "Y"))

    follower = Mos(sheet, deep_m2[2] + 6.3 + 3.2, base, "nlvt", FINGER, L_CASCODE, ["VDD", "VPB"])
    deep_mf = isolated(sheet, [follower], min(m_tracks.values()) - 0.8, "VPB", m_tracks, rings)
    points.append(([follower], m_tracks))
    gates.append(([follower], "D"))
    outer = (deep_m2[0] - 0.4, deep_m2[1] - 0.4, deep_mf[2] + 0.4, max(deep_m2[3], deep_mf[3]) + 0.4)

    # pfet mirror in two rows under its cascode row, all centred on one axis
    p_nets = ["VDD", "AY", "AD"]
    c_nets = ["VDD", "AY", "AD", "Y", "D"]
    mirror_width = row_width(MIRROR[:1], L_MIRROR)
    cascode_width = row_width(CASCODE, L_CASCODE)
    axis = x0 + max(mirror_width, cascode_width) / 2
    base = band_base(max(ring[3], outer[3]) + 4.5, p_nets)
    mirror_tracks = [tracks_below(base, p_nets)]
    mirror = []
    for nets in MIRROR:
        if mirror:
            base = max(d.bar_top for d in mirror[-1]) + 0.5 + 0.7 + 0.8 * (len(p_nets) - 1)
            mirror_tracks.append(tracks_below(base, p_nets))
        mirror.append(matched_row(sheet, axis - mirror_width / 2, base, "p", L_MIRROR, [nets], "VPB", "VDD"))
    base = max(d.bar_top for d in mirror[-1]) + 0.5 + 0.7 + 0.8 * (len(c_nets) - 1)
    c_tracks = tracks_below(base, c_nets)
    cascode = matched_row(sheet, axis - cascode_width / 2, base, "p", L_CASCODE, CASCODE, "VPC", "VDD")
    points += list(zip(mirror, mirror_tracks)) + [(cascode, c_tracks)]
    lines += [(devices, "VPB") for devices in mirror] + [(cascode, "VPC")]

    # power-down: the VPB and VPC pull-ups in the mirror's n-well, the X
    # pull-down beside it in the substrate a micron higher, so that the PDB
    # gate run clears its gate. Both sit within the lower mirror row's height,
    # where no met2 of the rows passes.
    d_nets = ["VSS", "X", "VDD", "VPB", "VPC"]
    base = mirror[0][0].y + 5.0
    d_tracks = tracks_below(base, d_nets)
    lift = Mos(sheet, cascode[-1].right + 1.5, base, "p", 1.0, 1.0, ["VPB", "VDD", "VPC"])
    ring = (x0 - 1.0, min(mirror_tracks[0].values()) - 0.8, lift.right + 1.0, max(d.bar_top for d in cascode) + 1.0)
    tap_ring(sheet, *ring, "n")
    sheet.box("nwell", ring[0] - 0.45, ring[1] - 0.45, ring[2] + 0.45, ring[3] + 0.45)
    rings.append(("VDD", ring, mirror_tracks[0]))
    sink = Mos(sheet, ring[2] + 3.0, base + 1.0, "n", 1.0, 1.0, ["X", "VSS"])
    ring = (sink.x - 1.0, min(d_tracks.values()) - 0.8, sink.right + 1.0, sink.bar_top + 1.0)
    tap_ring(sheet, *ring, "p")
    rings.append(("VSS", ring, d_tracks))
    points.append(([lift, sink], d_tracks))
    gates += [([lift], "PDB"), ([sink], "PD")]

    # wiring
    right = max([outer[2]] + [box[2] for _, box, _ in rings])
    spines = Spines(sheet, ["X", "VPB", "VPC", "AY", "AD", "VDD", "DZ", "D", "VSS", "Y", "PD", "PDB"], right + 2.0)
    for items, tracks in points:
        if isinstance(items[0], Mos):
            spines.strap(items, tracks)
        else:
            spines.hang(items, tracks)
    for devices, net in gates:
        spines.gate(devices, net)
    for devices, net in lines:
        gate_line(sheet, spines, devices, net)
    for net, (left, _, _, _), tracks in rings:
        spines.tie(net, left, tracks[net])

    # loop capacitors over the devices
    cy = (1.0, 1.0, CY_SIDE, CY_SIDE)
    cd = (1.0, 1.0 + CY_SIDE + 1.6, CD_SIDE, CD_SIDE)
    mim(sheet, *cy)
    mim(sheet, *cd)
    spines.plates(cy, "VSS", "Y")
    spines.plates(cd, "DZ", "D")
    spines.finish(["VDD", "VSS", "VPB", "VPC", "X", "Y", "D", "PD", "PDB"])
    return sheet


# ---------------------------------------------------------------
# bias_distribution
# ---------------------------------------------------------------

BOTTOM_L   = 8.0
CASCODE_L  = 1.0
SWITCH_W   = 1.0
SWITCH_L   = 0.5
DIODE_W    = 1.5
DIODE_L    = 14.6
RF_WIDTH   = 0.35
RF_LENGTH  = 24.7
PIVOT      = 3        # the reference finger, counted from the left
CC_LENGTH  = 15.4     # 2 pF over the width of the array

# Row A of each range, left to right. An island is its strip nets, its
# gate nets, and the cascode over its left and right edge strip (drain and
# gate, or a dummy). Row B is row A turned about the reference finger.
FIRST = [
    (["VSS", "VSS", "MID0"],    ["VSS", "VNB"],   "dummy",           ("IOUT0", "ICAS")),
    (["MID1", "VSS", "MIDREF"], ["VNB", "ITRIM"], ("IOUT1", "ICAS"), ("ITRIM", "ICAS")),
    (["MID2", "VSS", "MID3"],   ["VNB", "VNB"],   ("IOUT2", "ICAS"), ("IOUT3", "ICAS")),
    (["VSS", "VSS"],            None,             None,              "dummy"),
]
SECOND = [
    (["VSS", "VSS", "MID0R"],   ["VSS", "VNB"],   "dummy",           ("IOUT0", "VC0")),
    (["MID1R", "VSS", "VSS"],   ["VNB", "VSS"],   ("IOUT1", "VC1"),  "dummy"),
    (["MID2R", "VSS", "MID3R"], ["VNB", "VNB"],   ("IOUT2", "VC2"),  ("IOUT3", "VC3")),
    (["VSS", "VSS"],            None,             None,              "dummy"),
]
OUTPUTS = ["IOUT0", "IOUT1", "IOUT2", "IOUT3"]
SELECTS = ["VC0", "VC1", "VC2", "VC3"]


def span(nets, length):
    return (len(nets) - 1) * (SD + length) + SD


def rows(islands, x0):
    """Row A from x0, and row B turned about the centre of the reference
    finger, each as its islands and their left edges."""
    lefts, centres, x = [], [], x0
    for nets, *_ in islands:
        lefts.append(x)
        centres += [x + SD + BOTTOM_L / 2 + k * (SD + BOTTOM_L) for k in range(len(nets) - 1)]
        x += span(nets, BOTTOM_L) + ISLAND_GAP
    pivot = centres[PIVOT]
    turned = [(nets[::-1], gates and gates[::-1], right, left) for nets, gates, left, right in reversed(islands)]
    turned_lefts = [2 * pivot - x - span(nets, BOTTOM_L) for (nets, *_), x in zip(islands, lefts)][::-1]
    return (islands, lefts), (turned, turned_lefts)


def band(sheet, spines, links, row, base, ring_x):
    """Bottom devices with their cascodes above them, in a substrate ring from
    base. Tracks run across the rows themselves, the MID nets to the links
    on the left. Returns the ring's top."""
    islands, lefts = row
    y_b = base + 0.8
    bottoms = []
    for (nets, gates, _, _), x in zip(islands, lefts):
        if gates:
            bottoms.append(Mos(sheet, x, y_b, "n", FINGER, BOTTOM_L, nets, gates))
        else:
            bottoms.append(dummy(sheet, x, y_b, "n", FINGER, BOTTOM_L, "VSS"))
    gate_y = bottoms[0].gate_y
    spines.strap(bottoms, {"VSS": y_b + FINGER / 2})

    # VNB joined above the bars
    pads = [b.gate_lines["VNB"] for b in bottoms if "VNB" in b.gate_lines]
    vnb = max(pads + [gate_y + 0.75])
    bars = [((first + last) / 2, gate_y, net) for b in bottoms for net, first, last in b.gate_runs]
    spines.hang([bar for bar in bars if bar[2] == "VNB"], {"VNB": vnb})
    top = max([b.bar_top for b in bottoms] + [vnb + 0.16])

    # cascodes over the edge strips, each joined to its strip by a met1 link
    y_c = top + 0.3
    cascodes, gates = [], []
    for bottom, (nets, _, left, right) in zip(bottoms, islands):
        for spec, edge in ((left, 0), (right, -1)):
            if spec is None:
                continue
            x = bottom.x if edge == 0 else bottom.right - span([0, 0], CASCODE_L)
            if spec == "dummy":
                dummy(sheet, x, y_c, "n", FINGER, CASCODE_L, "VSS")
            else:
                drain, gate = spec
                pair = [nets[edge], drain] if edge == 0 else [drain, nets[edge]]
                cascodes.append(Mos(sheet, x, y_c, "n", FINGER, CASCODE_L, pair))
                gates.append(gate)
            outer = bottom.strips[edge] - (0.3 if edge == 0 else 0.0)
            sheet.box("met1", outer, y_b + FINGER - 0.3, outer + 0.3, y_c + 0.3)

    # drains, MID nets, ITRIM and the range selects on tracks across the
    # cascode row. A select comes down from its bar over the finger.
    strips = [(x, y_c, net) for d in cascodes for x, net in zip(d.strips, d.nets)]
    selects = [((d.x + d.right) / 2, d.gate_y, net) for d, net in zip(cascodes, gates) if net in SELECTS]
    names = [net for _, _, net in strips + selects]
    order = [net for net in ["ITRIM"] + OUTPUTS + SELECTS + sorted(links.x) if net in names]
    tracks = {net: y_c + 0.5 + 0.8 * k for k, net in enumerate(order)}
    spines.hang([p for p in strips if p[2] in spines.x] + [bar for bar in bars if bar[2] == "ITRIM"] + selects, tracks)
    links.hang([p for p in strips if p[2] in links.x], tracks)
    if not selects:
        spines.gate(cascodes, "ICAS")
    ring = (ring_x[0], base, ring_x[1], cascodes[0].bar_top + 1.0)
    tap_ring(sheet, *ring, "p")
    spines.tie("VSS", ring[2], y_b + FINGER / 2)
    return ring[3]


def switches(sheet, spines, x0, base):
    """R_f, the range pass gates and their off switches, the RANGE inverter,
    the power-down pulls and the cascode-bias diode in one row. Returns the
    row's top."""
    nets = SELECTS + ["ICAS", "RANGEB", "VSS", "VDD", "VNB", "ITRIM"]

    # R_f in one piece, drawn along y in a cell of its own and turned to
    # lie under the tracks. The tracks start 4.4 um up, which leaves the
    # heights of the plate connections of the capacitor above free.
    resistor = Sheet(sheet.layout, "bias_distribution_rf")
    heads, _ = resistor_group(resistor, 0.0, 0.0, RF_WIDTH, RF_LENGTH, 1)
    resistor.box("rpm", RF_WIDTH / 2 - 0.64, -0.2, RF_WIDTH / 2 + 0.64, RF_LENGTH + 4.36)
    low = base + 0.65
    sheet.cell.insert(db.DCellInstArray(resistor.cell.cell_index(), db.DTrans(db.DTrans.R270, db.DVector(x0, low))))
    ends = [(x0 + y, low - x) for x, y in heads[0]]
    y = base + 4.4 + 0.8 * (len(nets) - 1) + 0.7
    tracks = tracks_below(y, nets)
    spines.hang([(*ends[0], "ITRIM"), (*ends[1], "VNB")], tracks)
    gate_y = y + SWITCH_W + GATE_GAP + GATE_BAR / 2
    lines = {net: gate_y + 0.75 * (k + 1) for k, net in enumerate(["RANGEB", "RANGE", "PD", "ICAS"])}
    top = max(lines.values()) + 0.16 + 1.0

    # pass gates' p halves and the inverter's pfet in an n-well on VDD
    plvt = [Mos(sheet, x0 + 1.0, y, "plvt", SWITCH_W, SWITCH_L, ["VC0", "ICAS", "VC1"])]
    plvt.append(Mos(sheet, plvt[-1].right + ISLAND_GAP, y, "plvt", SWITCH_W, SWITCH_L, ["VC2", "ICAS", "VC3"]))
    inv_p = Mos(sheet, plvt[-1].right + 1.5, y, "p", SWITCH_W, SWITCH_L, ["RANGEB", "VDD"])
    well = (plvt[0].x - 1.0, min(tracks.values()) - 0.8, inv_p.right + 1.0, top)
    tap_ring(sheet, *well, "n")
    sheet.box("nwell", well[0] - 0.45, well[1] - 0.45, well[2] + 0.45, well[3] + 0.45)
    spines.tie("VDD", well[0], tracks["VDD"])

    # nfets: pass gates' n halves, off switches, inverter, power-down, diode
    groups = [(["VC0", "ICAS", "VC1"], "RANGE"), (["VC2", "ICAS", "VC3"], "RANGE"),
              (["VC0", "VSS", "VC1"], "RANGEB"), (["VC2", "VSS", "VC3"], "RANGEB"),
              (["RANGEB", "VSS"], "RANGE"), (["VNB", "VSS", "ICAS"], "PD")]
    nfets, x = [], well[2] + 4.0
    for strips, gate in groups:
        nfets.append((Mos(sheet, x, y, "n", SWITCH_W, SWITCH_L, strips), gate))
        x = nfets[-1][0].right + ISLAND_GAP
    nfets.append((Mos(sheet, x, y, "n", DIODE_W, DIODE_L, ["ICAS", "VSS"]), "ICAS"))
    ring = (nfets[0][0].x - 1.0, well[1], nfets[-1][0].right + 1.0, top)
    tap_ring(sheet, *ring, "p")
    spines.tie("VSS", ring[0], tracks["VSS"])

    devices = plvt + [inv_p] + [d for d, _ in nfets]
    spines.strap(devices, tracks)
    gates = [(d, "RANGEB") for d in plvt] + [(inv_p, "RANGE")] + nfets
    spines.hang([((d.x + d.right) / 2, d.gate_y, net) for d, net in gates], lines)
    return top


def draw_distribution(layout):
    sheet = Sheet(layout, "bias_distribution")
    first_a, first_b = rows(FIRST, 8.0)
    second_a, second_b = rows(SECOND, 8.0)
    ends = [(lefts[0], lefts[-1] + span(islands[-1][0], BOTTOM_L)) for islands, lefts in (first_a, first_b)]
    left = min(low for low, _ in ends) - 1.0
    right = max(high for _, high in ends) + 1.0
    spines = Spines(sheet, ["VSS"] + OUTPUTS + ["ICAS"] + SELECTS + ["RANGEB", "RANGE", "PD", "VDD", "ITRIM", "VNB"],
                    right + 2.0, pitch=0.6)
    base = switches(sheet, spines, left, 0.0) + 1.0

    # output array, second range below the first, the MID nets of each
    # range joined between its two rows on the left
    bases = []
    for pair, nets in (((second_b, second_a), ["MID0R", "MID1R", "MID2R", "MID3R"]),
                       ((first_b, first_a), ["MID0", "MID1", "MID2", "MID3", "MIDREF"])):
        links = Spines(sheet, nets, left - 1.5 - 0.6 * (len(nets) - 1), pitch=0.6)
        for row in pair:
            bases.append(base)
            base = band(sheet, spines, links, row, base, (left, right))
        links.finish([])

    # C_f over the whole array, its edges outside every band's ring, and
    # the cascode-line capacitor over the switches
    filter_cap = (left - 2.5, bases[0], right - left + 2.5, base - bases[0])
    cascode_cap = (left, 0.0, right - left, CC_LENGTH)
    mim(sheet, *filter_cap)
    mim(sheet, *cascode_cap)
    spines.plates(filter_cap, "VSS", "VNB")
    spines.plates(cascode_cap, "VSS", "ICAS")
    spines.finish(["VDD", "VSS", "ITRIM", "ICAS", "PD", "RANGE"] + OUTPUTS)
    return sheet


# ---------------------------------------------------------------
# bias_trim
# ---------------------------------------------------------------

UNIT_W = 9.53                             # every trim unit, mirror and cascode
PITCH  = 2 * SD + L_MIRROR + ISLAND_GAP   # one column a unit

# Two bands of a mirror row under its cascode row, columns left to right
# about the centre one: F a fixed unit, S the fixed stack, A the cascode
# bias, 3 to 0 the switched legs, D a dummy unit. A stack runs left to right
# through its mirror devices and back through its cascodes, so it climbs to
# its cascodes in one column and crosses the centre once in each row.
BANDS = ["0000113110000", "ASSS2FFF2SSSD"]
LEGS = {"F": ("VPC", "ITRIM"), "S": ("VPC", "ITRIM"), "A": ("VPC", "ICAS"),
        "3": ("G3", "ITRIM"), "2": ("G2", "ITRIM"), "1": ("G1", "ITRIM"), "0": ("G0", "ITRIM")}
SINGLES = "FA3"


def gate_tracks(sheet, spines, devices, gates, base, pitch=0.8):
    """Gate bars of single-finger islands per net: neighbours on one net
    joined on met1 over their bars, each such run up on met1 to its net's
    met2 track above the row, the tracks on to the spines. Returns the top."""
    heights = {net: base + pitch * k for k, net in enumerate(dict.fromkeys(gates))}
    runs = []
    for device, net in zip(devices, gates):
        if runs and runs[-1][0] == net and device.x - runs[-1][-1].x < PITCH + 0.01:
            runs[-1].append(device)
        else:
            runs.append([net, device])
    starts = {}
    for net, *group in runs:
        y = group[0].gate_y
        sheet.box("met1", group[0].x + SD, y - 0.145, group[-1].right - SD, y + 0.145)
        x = group[0].x + SD + group[0].length / 2
        sheet.box("met1", x - 0.16, y, x + 0.16, heights[net])
        drop(sheet, x, heights[net])
        starts[net] = min(starts.get(net, x), x)
    for net, x in starts.items():
        spines.run(net, x, heights[net])
    return max(heights.values()) + 0.16


def link(sheet, x1, x2, y):
    """met2 between two strips at y."""
    sheet.box("met2", min(x1, x2) - 0.16, y - 0.16, max(x1, x2) + 0.16, y + 0.16)
    drop(sheet, x1, y)
    drop(sheet, x2, y)


def draw_band(sheet, spines, legs, x0, base):
    """One band: mirror row at base, cascode row above, end dummies, the
    links of the stacks, VDD below the mirror row, the outputs and the gate
    lines on met2 tracks to the spines. Returns the band's top."""
    xs = [x0 + (k + 1) * PITCH for k in range(len(legs))]
    y_c = base + UNIT_W + 1.5
    mirror, cascode, vdd_strips, cascode_vdd = {}, {}, [], []
    for x in (x0, x0 + (len(legs) + 1) * PITCH):
        end = dummy(sheet, x, base, "p", UNIT_W, L_MIRROR, "VDD")
        vdd_strips += end.strips
        cascode_vdd += dummy(sheet, x + 0.5, y_c, "p", UNIT_W, L_CASCODE, "VDD").strips
    for k, leg in enumerate(legs):
        if leg == "D":
            vdd_strips += dummy(sheet, xs[k], base, "p", UNIT_W, L_MIRROR, "VDD").strips
            cascode_vdd += dummy(sheet, xs[k] + 0.5, y_c, "p", UNIT_W, L_CASCODE, "VDD").strips
            continue
        mirror[k] = Mos(sheet, xs[k], base, "p", UNIT_W, L_MIRROR, ["S", "D"])
        cascode[k] = Mos(sheet, xs[k] + 0.5, y_c, "p", UNIT_W, L_CASCODE, ["D", "S"])

    # stack links, neighbours on met1 below the row, the others on met2
    tracks = {"m": base + 1.0, "c": y_c + 1.0}
    outputs = {}
    for leg in dict.fromkeys(legs.replace("D", "")):
        columns = [k for k, name in enumerate(legs) if name == leg]
        chains = [[k] for k in columns] if leg in SINGLES else [columns]
        for chain in chains:
            vdd_strips.append(mirror[chain[0]].strips[0])
            steps = [("m", mirror[a].strips[1], mirror[b].strips[0], a, b) for a, b in zip(chain, chain[1:])]
            back = chain[::-1]
            steps += [("c", cascode[a].strips[0], cascode[b].strips[1], a, b) for a, b in zip(back, back[1:])]
            for level, x1, x2, a, b in steps:
                if abs(a - b) == 1:
                    y = base if level == "m" else y_c
                    sheet.box("met1", min(x1, x2) - STRIP / 2, y - 0.6, max(x1, x2) + STRIP / 2, y)
                else:
                    link(sheet, x1, x2, tracks[level])
                    tracks[level] += 0.8
            # mirror to cascode
            top, bottom = mirror[chain[-1]].strips[1], cascode[chain[-1]].strips[1]
            sheet.via(top - 0.16, base + UNIT_W - 0.51, top + 0.16, base + UNIT_W - 0.19, "met1", "met3")
            sheet.via(bottom - 0.16, y_c + 0.19, bottom + 0.16, y_c + 0.51, "met1", "met3")
            sheet.box("met3", bottom - 0.25, base + UNIT_W - 0.6, top + 0.25, y_c + 0.6)
            outputs.setdefault(LEGS[leg][1], []).append(cascode[chain[0]].strips[0])

    # VDD rail over a well tap strip
    # The strip keeps every unit within 15 um of a well tap (LU.3).
    for x in vdd_strips:
        sheet.box("met1", x - STRIP / 2, base - 1.35, x + STRIP / 2, base)
    sheet.box("met1", min(vdd_strips) - STRIP / 2, base - 1.35, max(vdd_strips) + STRIP / 2, base - 1.05)
    ends = (x0 - 1.0, xs[-1] + PITCH + 2 * SD + L_MIRROR + 1.0)
    sheet.box("tap", ends[0], base - 1.345, ends[1], base - 1.055)
    sheet.box("nsdm", ends[0], base - 1.47, ends[1], base - 0.93)
    sheet.box("li", ends[0], base - 1.285, ends[1], base - 1.115)
    sheet.cuts("licon", ends[0] + 0.4, base - 1.285, ends[1] - 0.4, base - 1.115)
    sheet.cuts("mcon", min(vdd_strips), base - 1.285, max(vdd_strips), base - 1.115)
    drop(sheet, max(vdd_strips), base - 1.2)
    spines.run("VDD", max(vdd_strips), base - 1.2)
    outputs["VDD"] = cascode_vdd
    for net, strips in outputs.items():
        for x in strips:
            drop(sheet, x, tracks["c"])
        spines.run(net, min(strips), tracks["c"])
        tracks["c"] += 0.8

    # gate lines
    gate_tracks(sheet, spines, [mirror[k] for k in sorted(mirror)], ["VPB"] * len(mirror), mirror[0].gate_y)
    return gate_tracks(sheet, spines, [cascode[k] for k in sorted(cascode)],
                       [LEGS[legs[k]][0] for k in sorted(cascode)], cascode[0].bar_top + 0.6)


def draw_trim(layout):
    sheet = Sheet(layout, "bias_trim")
    x0 = 2.0
    right = x0 + (len(BANDS[0]) + 1) * PITCH + 2 * SD + L_MIRROR
    spines = Spines(sheet, ["ITRIM", "ICAS", "VPB", "VDD", "VPC", "G3", "G2", "G1", "G0", "VSS",
                            "TRIM3", "TRIM2", "TRIM1", "TRIM0"], right + 3.0)

    # switches below the array
    base = band_base(0.0, ["G0", "G1", "G2", "G3", "VPC", "VSS"])
    for kind, source, rail in (("n", "VPC", "VSS"), ("p", "VDD", "VDD")):
        nets = ["G0", "G1", "G2", "G3", source] + ([rail] if rail != source else [])
        tracks = tracks_below(base, nets)
        switch = [Mos(sheet, x0 + 4.0 + 2.5 * k, base, kind, 0.42, 1.0, [f"G{k}", source]) for k in range(4)]
        spines.strap(switch, tracks)
        top = gate_tracks(sheet, spines, switch, [f"TRIM{k}" for k in range(4)], switch[0].bar_top + 0.6)
        if kind == "n":
            ring = (x0 - 1.0, min(tracks.values()) - 0.8, switch[-1].right + 1.0, top + 1.0)
            tap_ring(sheet, *ring, "p")
            spines.tie("VSS", ring[2], tracks["VSS"])
            base = band_base(ring[3] + 2.0, nets)
        else:
            bottom = min(tracks.values()) - 0.8
            spines.tie("VDD", right + 1.0, tracks["VDD"])
            base = top + 0.3 + 1.35

    # the unit array
    for legs in BANDS:
        base = draw_band(sheet, spines, legs, x0, base) + 0.3 + 1.35
    ring = (x0 - 1.0, bottom, right + 1.0, base - 1.35 + 0.7)
    tap_ring(sheet, *ring, "n")
    sheet.box("nwell", ring[0] - 0.45, ring[1] - 0.45, ring[2] + 0.45, ring[3] + 0.45)
    spines.finish(["VDD", "VSS", "VPB", "VPC", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "ITRIM", "ICAS"])
    return sheet


def main(out):
    Path(out).mkdir(parents=True, exist_ok=True)
    for draw in (draw_core, draw_startup, draw_trim, draw_distribution):
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = draw(layout)
        layout.write(str(Path(out) / (sheet.cell.name + ".gds")))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
