# ---------------------------------------------------------------
# parts.py   drawing parts shared by the drawn cells
# ---------------------------------------------------------------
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

    def via(self, x1, y1, x2, y2, bottom, top, count=(1, 1)):
        """A centred array of count (columns, rows) cuts a level, from one
        metal up to another, with pads that cover the rectangle."""
        names = [layer for layer, _, _ in STACK] + ["met4"]
        for lower, cut, upper in STACK[names.index(bottom):names.index(top)]:
            size, space = CUTS[cut]
            low, high = ENCLOSE[cut]
            inner = max(low, high)
            span_x = count[0] * size + (count[0] - 1) * space
            span_y = count[1] * size + (count[1] - 1) * space
            width = max(x2 - x1, span_x + 2 * inner)
            height = max(y2 - y1, span_y + 2 * inner)
            if lower == "met3" or upper == "met3":
                width, height = max(width, 0.5), max(height, 0.5)
            cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
            self.box(lower, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
            self.box(upper, cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2)
            self.cuts(cut, cx - span_x / 2, cy - span_y / 2, cx + span_x / 2, cy + span_y / 2)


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

PAIR = (1, 2)    # two cuts one above the other, on a vertical line


def drop(sheet, x, y, bottom="met1", top="met2", count=(1, 1)):
    sheet.via(x - 0.16, y - 0.16, x + 0.16, y + 0.16, bottom, top, count)


class Spines:
    """Vertical met1, one a net, in a channel right of the devices. Every
    horizontal run is met2, so the two never cross on one layer."""

    def __init__(self, sheet, nets, x, pitch=0.8, paths=()):
        self.sheet = sheet
        self.paths = {"VDD", "VSS", *paths}
        self.pitch = pitch
        self.x = {net: x + k * pitch for k, net in enumerate(nets)}
        self.right = x + (len(nets) - 1) * pitch + 0.16
        self.bottom, self.top = {}, {}
        self.runs = []

    def cuts(self, net):
        """Two cuts a via on supply and output paths, one elsewhere."""
        return PAIR if net in self.paths else (1, 1)

    def run(self, net, x, y):
        """met2 from x to the net's spine, with a via onto it."""
        spine = self.x[net]
        left, right = min(x, spine) - 0.16, max(x, spine) + 0.16
        self.sheet.box("met2", left, y - 0.16, right, y + 0.16)
        # the pair lies across a spine where the pitch leaves room, so
        # that the pad keeps clear of the met2 tracks above and below
        count = self.cuts(net)
        drop(self.sheet, spine, y, count=count[::-1] if self.pitch >= 0.8 else count)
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
            drop(self.sheet, x, tracks[net], count=self.cuts(net))
            leftmost[net] = min(leftmost.get(net, x), x)
        for net, x in leftmost.items():
            self.run(net, x, tracks[net])

    def strap(self, devices, tracks):
        self.hang([(x, d.y + 0.1, net) for d in devices for x, net in zip(d.strips, d.nets)], tracks)

    def gate(self, devices, net):
        """Joins the gate bars of islands on one gate and runs them to the
        spine. A supply gate gets its two cuts side by side along the bar."""
        first, last = devices[0], devices[-1]
        y = first.gate_y
        self.sheet.box("met1", first.x + SD, y - 0.145, last.right - SD, y + 0.145)
        x = first.x + SD + (0.32 if net in self.paths else 0.16)
        drop(self.sheet, x, y, count=self.cuts(net)[::-1])
        self.run(net, x, y)

    def tie(self, net, x, y):
        """A tap ring's li up to met2 and on to the spine."""
        self.sheet.via(x - 0.16, y - 0.16, x + 0.16, y + 0.16, "li", "met2", self.cuts(net))
        self.run(net, x, y)

    def plates(self, cap, bottom_net, top_net, low=0.0, reach=3.0):
        """Bottom plate out through a met3 tab at or above low, top plate
        through a met4 tongue to a met3 island reach from the bottom plate's
        edge. A reach of at least 1.6 um keeps the island's met3 pad 1.2 um
        off the plate."""
        x, y, width, length = cap
        edge = x + width + 0.14
        low, high = max(low, y + 2.0), y + length - 2.0
        tab_y = self.free(*sorted((self.x[bottom_net], edge + 1.0)), low, high)
        self.sheet.box("met3", edge - 0.1, tab_y - 0.5, edge + 1.3, tab_y + 0.5)
        self.sheet.via(edge + 0.8, tab_y - 0.16, edge + 1.12, tab_y + 0.16, "met2", "met3", self.cuts(bottom_net)[::-1])
        self.run(bottom_net, edge + 0.96, tab_y)
        top_y = self.free(*sorted((self.x[top_net], edge + reach + 0.2)), tab_y + 1.7, high)
        island = edge + reach
        self.sheet.box("met4", x + width - 1.0, top_y - 0.5, island + 0.4, top_y + 0.5)
        self.sheet.via(island - 0.2, top_y - 0.2, island + 0.2, top_y + 0.2, "met2", "met4", self.cuts(top_net)[::-1])
        self.run(top_net, island, top_y)

    def finish(self, ports, margin=1.0, own_ends=False):
        """Draws the spines, each over the whole channel or, with own_ends,
        from its lowest to its highest run, and labels the ports."""
        for net, x in self.x.items():
            if own_ends:
                bottom, top = self.bottom[net] - margin, self.top[net] + margin
            else:
                bottom, top = min(self.bottom.values()) - margin, max(self.top.values()) + margin
            self.sheet.box("met1", x - 0.16, bottom, x + 0.16, top)
            if net in ports:
                self.sheet.label("met1", x - 0.16, bottom, x + 0.16, bottom + 0.6, net)


def tracks_below(y, nets, pitch=0.8, gap=0.7):
    """Heights of one met2 track a net under a row at y."""
    return {net: y - gap - k * pitch for k, net in enumerate(nets)}




def band_base(previous_top, nets, clearance=1.0):
    """Row height that leaves its tracks and tap ring clear of the band below."""
    return previous_top + clearance + 0.8 + 0.7 + 0.8 * (len(nets) - 1)
