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
CC_LENGTH  = 14.95    # 2 pF over the width of the array
TRACK      = 0.8

# Row A of each range, left to right, one finger an island. An island is
# its strip nets, its gate, its length and the cascode over its right strip
# (drain and gate, or a dummy). Row B is row A turned about the reference
# finger.
FIRST = [
    (["VSS", "VSS"],    None,    BOTTOM_L, "dummy"),
    (["VSS", "MID0"],   "VNB",   BOTTOM_L, ("IOUT0", "ICAS")),
    (["VSS", "MID1"],   "VNB",   BOTTOM_L, ("IOUT1", "ICAS")),
    (["VSS", "MIDREF"], "ITRIM", BOTTOM_L, ("ITRIM", "ICAS")),
    (["VSS", "MID2"],   "VNB",   BOTTOM_L, ("IOUT2", "ICAS")),
    (["VSS", "MID3"],   "VNB",   BOTTOM_L, ("IOUT3", "ICAS")),
    (["VSS", "VSS"],    None,    BOTTOM_L, "dummy"),
]
SECOND = [
    (["VSS", "VSS"],    None,    BOTTOM_L, "dummy"),
    (["VSS", "MID0R"],  "VNB",   BOTTOM_L, ("IOUT0", "VC0")),
    (["VSS", "MID1R"],  "VNB",   BOTTOM_L, ("IOUT1", "VC1")),
    (["VSS", "VSS"],    None,    BOTTOM_L, "dummy"),
    (["VSS", "MID2R"],  "VNB",   BOTTOM_L, ("IOUT2", "VC2")),
    (["VSS", "MID3R"],  "VNB",   BOTTOM_L, ("IOUT3", "VC3")),
    (["VSS", "VSS"],    None,    BOTTOM_L, "dummy"),
]
OUTPUTS = ["IOUT0", "IOUT1", "IOUT2", "IOUT3"]
SELECTS = ["VC0", "VC1", "VC2", "VC3"]
SHIELDS = ["shield%d" % k for k in range(len(OUTPUTS) + 1)]

# bottom row to cascode row, over the bars and the VNB line
RISE = FINGER + GATE_GAP + GATE_BAR / 2 + 0.75 + 0.16 + 0.3


def span(nets, length):
    return (len(nets) - 1) * (SD + length) + SD


def rows(islands, x0):
    """Row A from x0, and row B turned about the centre of the reference
    finger, each as its islands, their left edges and the strip that
    carries the cascodes (last or first)."""
    lefts, centres, x = [], [], x0
    for nets, _, length, _ in islands:
        lefts.append(x)
        centres += [x + SD + length / 2 + k * (SD + length) for k in range(len(nets) - 1)]
        x += span(nets, length) + ISLAND_GAP
    pivot = centres[PIVOT]
    turned = [(nets[::-1], gate, length, cascode) for nets, gate, length, cascode in reversed(islands)]
    turned_lefts = [2 * pivot - x - span(nets, length) for (nets, _, length, _), x in zip(islands, lefts)][::-1]
    return (islands, lefts, -1), (turned, turned_lefts, 0)


def band(sheet, spines, outlets, links, row, base, ring_x):
    """Bottom devices with their cascodes above them, in a substrate ring from
    base. The MID nets leave on tracks across the bottom row to the links on
    the right, the outputs on tracks across the cascode row to the outlets
    on the left, each between two VSS tracks. Returns the ring's top."""
    islands, lefts, edge = row
    y_b = base + 0.8
    bottoms = []
    for (nets, gate, length, _), x in zip(islands, lefts):
        if gate:
            bottoms.append(Mos(sheet, x, y_b, "n", FINGER, length, nets, [gate]))
        else:
            bottoms.append(dummy(sheet, x, y_b, "n", FINGER, length, "VSS"))
    gate_y = bottoms[0].gate_y
    y_vss = y_b + FINGER / 2
    spines.strap(bottoms, {"VSS": y_vss})

    # MID nets above the VSS strap in the order of their strips, MIDREF a
    # lane apart from the outputs' own
    strips = [(x, y_b + 0.1, net) for d in bottoms for x, net in zip(d.strips, d.nets) if net.startswith("MID")]
    mids = [net for _, _, net in strips if net != "MIDREF"] + [None, "MIDREF"]
    for group in links:
        group.hang(strips, {net: y_vss + TRACK * (k + 1) for k, net in enumerate(mids) if net in group.x})

    # VNB joined above the bars
    bars = [((first + last) / 2, gate_y, net) for b in bottoms for net, first, last in b.gate_runs]
    spines.hang([bar for bar in bars if bar[2] == "VNB"], {"VNB": gate_y + 0.75})

    # cascodes over the edge strips, each joined to its strip by a met1 link
    y_c = y_b + RISE
    cascodes, gates = [], []
    for bottom, (nets, _, _, spec) in zip(bottoms, islands):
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

    # tracks across the cascode row: the outputs between VSS tracks, then
    # ITRIM or the range selects. A select comes down from its bar over the
    # finger. Outputs and selects take their lanes in the order in which
    # their cascodes stand, so that the two rows of a range balance them.
    lanes = [y_c + 0.3 + TRACK * k for k in range(2 * len(OUTPUTS) + 1 + len(SELECTS))]
    drains = [(x, y_c, net) for d in cascodes for x, net in zip(d.strips, d.nets)]
    outputs = [p for p in drains if p[2] in OUTPUTS]
    outlets.hang(outputs, {net: lanes[2 * k + 1] for k, (_, _, net) in enumerate(outputs)})
    selects = [((d.x + d.right) / 2, d.gate_y, net) for d, net in zip(cascodes, gates) if net in SELECTS]
    rest = [p for p in drains if p[2] == "ITRIM"] + [bar for bar in bars if bar[2] == "ITRIM"] + selects
    order = list(dict.fromkeys(net for _, _, net in rest))
    spines.hang(rest, {net: lanes[2 * len(OUTPUTS) + 1 + k] for k, net in enumerate(order)})

    # VSS tracks from the outlets' shield lines to the VSS spine
    for y in lanes[:2 * len(OUTPUTS) + 1:2]:
        spines.run("VSS", ring_x[0], y)
        for shield in SHIELDS:
            outlets.run(shield, ring_x[0], y)
    if not selects:
        spines.gate(cascodes, "ICAS")
    ring = (ring_x[0], base, ring_x[1], cascodes[0].bar_top + 1.0)
    tap_ring(sheet, *ring, "p")
    spines.tie("VSS", ring[2], y_vss)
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
    stack = [second_b, first_b, first_a, second_a]
    ends = [(lefts[0], lefts[-1] + span(islands[-1][0], islands[-1][2])) for islands, lefts, _ in stack]
    left = min(low for low, _ in ends) - 1.0
    right = max(high for _, high in ends) + 1.0

    # outlets on the left, each output between VSS lines; the MID links and
    # the other nets' spines on the right. PD, held low, keeps the range
    # selects off RANGEB, which carries the supply ripple with RANGE low.
    lines = [net for pair in zip(SHIELDS, OUTPUTS + [None]) for net in pair if net]
    outlets = Spines(sheet, lines, left - 1.0 - 0.6 * (len(lines) - 1), pitch=0.6, paths=OUTPUTS + SHIELDS)
    reference_link = Spines(sheet, ["MIDREF"], right + 1.0)
    first_links = Spines(sheet, ["MID0", "MID1", "MID2", "MID3"], reference_link.right + 1.04, pitch=0.6)
    second_links = Spines(sheet, ["MID0R", "MID1R", "MID2R", "MID3R"], first_links.right + 0.44, pitch=0.6)
    cap_left, cap_right = outlets.x[lines[0]] - 1.0, second_links.right + 0.5
    spines = Spines(sheet, ["VSS", "ICAS"] + SELECTS + ["PD", "RANGEB", "RANGE", "VDD", "ITRIM", "VNB"],
                    cap_right + 2.0, pitch=0.6)
    base = switches(sheet, spines, left, 0.0) + 1.0

    # output array, the first range's two rows between the second range's
    bases = []
    first = [reference_link, first_links]
    for row, links in zip(stack, [[second_links], first, first, [second_links]]):
        bases.append(base)
        base = band(sheet, spines, outlets, links, row, base, (left, right))
    for group in (reference_link, first_links, second_links, outlets):
        group.finish(OUTPUTS)

    # C_f over the whole array, its edges outside every band's ring, and the
    # cascode-line capacitor over the switches. The plates of C_f go on
    # over the outlets and the links without capm, so the bottom plate
    # shields them while C_f keeps its value.
    filter_cap = (left - 0.5, bases[0], right - left + 1.0, base - bases[0])
    plates = (cap_left, bases[0], cap_right - cap_left, base - bases[0])
    cascode_cap = (left, 0.0, right - left, CC_LENGTH)
    mim(sheet, *filter_cap)
    sheet.box("met3", plates[0] - 0.14, plates[1] - 0.14, cap_right + 0.14, base + 0.14)
    sheet.box("met4", plates[0] + 0.2, plates[1] + 0.2, cap_right - 0.2, base - 0.2)
    mim(sheet, *cascode_cap)
    spines.plates(plates, "VSS", "VNB")
    spines.plates(cascode_cap, "VSS", "ICAS")
    spines.finish(["VDD", "VSS", "ITRIM", "ICAS", "PD", "RANGE"])
    return sheet
