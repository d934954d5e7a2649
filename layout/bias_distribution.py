# ---------------------------------------------------------------
# bias_distribution.py   drawn output distribution
# ---------------------------------------------------------------
import klayout.db as db

from parts import ISLAND_GAP, SD, GATE_BAR, GATE_GAP, Mos, Sheet, Spines, dummy, mim, resistor_group, tap_ring, tracks_below

FINGER     = 10.0     # every bottom and cascode finger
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


def draw(layout):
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
