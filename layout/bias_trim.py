# ---------------------------------------------------------------
# bias_trim.py   drawn trim DAC
# ---------------------------------------------------------------
from parts import ISLAND_GAP, PAIR, SD, STRIP, Mos, Sheet, Spines, band_base, drop, dummy, tap_ring, tracks_below

UNIT_W  = 9.53                             # every trim unit, mirror and cascode
UNIT_L  = 2.0                              # unit mirror device
UNIT_CL = 0.8                              # unit cascode
PITCH   = 2 * SD + UNIT_L + ISLAND_GAP     # one column a unit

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
        end = dummy(sheet, x, base, "p", UNIT_W, UNIT_L, "VDD")
        vdd_strips += end.strips
        cascode_vdd += dummy(sheet, x + 0.5, y_c, "p", UNIT_W, UNIT_CL, "VDD").strips
    for k, leg in enumerate(legs):
        if leg == "D":
            vdd_strips += dummy(sheet, xs[k], base, "p", UNIT_W, UNIT_L, "VDD").strips
            cascode_vdd += dummy(sheet, xs[k] + 0.5, y_c, "p", UNIT_W, UNIT_CL, "VDD").strips
            continue
        mirror[k] = Mos(sheet, xs[k], base, "p", UNIT_W, UNIT_L, ["S", "D"])
        cascode[k] = Mos(sheet, xs[k] + 0.5, y_c, "p", UNIT_W, UNIT_CL, ["D", "S"])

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
    ends = (x0 - 1.0, xs[-1] + PITCH + 2 * SD + UNIT_L + 1.0)
    sheet.box("tap", ends[0], base - 1.345, ends[1], base - 1.055)
    sheet.box("nsdm", ends[0], base - 1.47, ends[1], base - 0.93)
    sheet.box("li", ends[0], base - 1.285, ends[1], base - 1.115)
    sheet.cuts("licon", ends[0] + 0.4, base - 1.285, ends[1] - 0.4, base - 1.115)
    sheet.cuts("mcon", min(vdd_strips), base - 1.285, max(vdd_strips), base - 1.115)
    drop(sheet, max(vdd_strips), base - 1.2, count=PAIR[::-1])
    spines.run("VDD", max(vdd_strips), base - 1.2)
    outputs["VDD"] = cascode_vdd
    for net, strips in outputs.items():
        for x in strips:
            drop(sheet, x, tracks["c"], count=PAIR)
        spines.run(net, min(strips), tracks["c"])
        tracks["c"] += 0.8

    # gate lines
    gate_tracks(sheet, spines, [mirror[k] for k in sorted(mirror)], ["VPB"] * len(mirror), mirror[0].gate_y)
    return gate_tracks(sheet, spines, [cascode[k] for k in sorted(cascode)],
                       [LEGS[legs[k]][0] for k in sorted(cascode)], cascode[0].bar_top + 0.6)


def draw(layout):
    sheet = Sheet(layout, "bias_trim")
    x0 = 2.0
    right = x0 + (len(BANDS[0]) + 1) * PITCH + 2 * SD + UNIT_L
    spines = Spines(sheet, ["ITRIM", "ICAS", "VPB", "VDD", "VPC", "G3", "G2", "G1", "G0", "VSS",
                            "TRIM3", "TRIM2", "TRIM1", "TRIM0"], right + 3.0,
                    paths=("ITRIM", "ICAS"))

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
