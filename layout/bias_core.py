# ---------------------------------------------------------------
# bias_core.py   drawn threshold-referenced core
# ---------------------------------------------------------------
from parts import (ISLAND_GAP, SD, Mos, Sheet, Spines, band_base, bridge, mim, resistor_group, tap_ring,
                   tracks_below)

FINGER         = 10.0     # every core MOS finger
L_MIRROR       = 2.0      # pfet mirror, M1 and its half copy
L_CASCODE      = 1.0      # M2 and the follower
L_PFET_CASCODE = 0.8      # pfet cascode row, so the mirror keeps 0.1 V at ff_hot
R_WIDTH        = 1.41     # R segments and Rz
R_LENGTH       = 28.9
RB_WIDTH       = 0.69
RB_LENGTH      = 23.7     # four in series
RZ_LENGTH      = 15.0     # two in series
CY_SIDE        = 70.0
CD_SIDE        = 60.0
PLATE_GAP      = 1.6
WELL_GAP       = 1.3      # p-tap ring to the next n-well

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


def draw(layout):
    sheet = Sheet(layout, "bias_core")
    x0 = 3.0
    cy = (1.0, 1.0, CY_SIDE, CY_SIDE)
    cd = (1.0, 1.0 + CY_SIDE + PLATE_GAP, CD_SIDE, CD_SIDE)
    points = []
    rings = []
    gates = []
    lines = []

    # Everything on X or Y lies under CY, whose bottom plate is VSS, or under
    # a VSS shield on met2, because CD's bottom plate DZ carries the supply
    # ripple through Rz.

    # R with end dummies, bottom left
    r_nets = ["X", "VSS"]
    base = band_base(0.0, r_nets)
    r_tracks = tracks_below(base, r_nets)
    r_heads, r_right = resistor_group(sheet, x0, base, R_WIDTH, R_LENGTH, 10)
    for k in range(1, 8):
        end = 1 if k % 2 else 0
        bridge(sheet, r_heads[k][end], r_heads[k + 1][end])
    for ends in (r_heads[0], r_heads[9]):
        (x, bottom), (_, top) = ends
        sheet.box("met1", x - R_WIDTH / 2 + 0.05, bottom, x + R_WIDTH / 2 - 0.05, top)
    r_points = [(r_heads[1][0], "X"), (r_heads[8][0], "VSS"), (r_heads[0][0], "VSS"), (r_heads[9][0], "VSS")]
    r_ring = (x0 - 1.0, min(r_tracks.values()) - 0.8, r_right + 1.0, base + 4.16 + R_LENGTH + 1.0)
    tap_ring(sheet, *r_ring, "p")
    rings.append(("VSS", r_ring, r_tracks))
    points.append(([(x, y, net) for (x, y), net in r_points], r_tracks))

    # M2 and the follower right of R, each in a p-well on its source,
    # isolated by deep n-well, their tracks just above R's. M2's gate line
    # crosses the follower 0.75 um above its gate run.
    m_nets = ["X", "VPB", "D", "VDD"]
    base = max(r_tracks.values()) + 1.5 + 0.7 + 0.8 * (len(m_nets) - 1)
    m_tracks = tracks_below(base, m_nets)
    m2 = matched_row(sheet, r_ring[2] + 0.145 + WELL_GAP + 3.6, base, "nlvt", L_CASCODE, [PAIR], "Y", "X")
    deep_m2 = isolated(sheet, m2, min(m_tracks.values()) - 0.8, "X", m_tracks, rings)
    points.append((m2, m_tracks))
    lines.append((m2, "Y"))

    follower = Mos(sheet, deep_m2[2] + 6.3 + 3.2, base, "nlvt", FINGER, L_CASCODE, ["VDD", "VPB"])
    deep_mf = isolated(sheet, [follower], min(m_tracks.values()) - 0.8, "VPB", m_tracks, rings)
    points.append(([follower], m_tracks))
    gates.append(([follower], "D"))
    m_top = max(deep_m2[3], deep_mf[3]) + 0.4

    # X pull-down for power-down right of the follower, below the gate runs
    # of M2 and the follower
    s_nets = ["VSS", "X"]
    base = max(m_tracks.values()) + 1.5 + 0.7 + 0.8 * (len(s_nets) - 1)
    s_tracks = tracks_below(base, s_nets)
    sink = Mos(sheet, deep_mf[2] + 0.4 + WELL_GAP + 0.145 + 1.0, base, "n", 1.0, 1.0, ["X", "VSS"])
    s_ring = (sink.x - 1.0, min(s_tracks.values()) - 0.8, sink.right + 1.0, sink.bar_top + 1.0)
    tap_ring(sheet, *s_ring, "p")
    rings.append(("VSS", s_ring, s_tracks))
    points.append(([sink], s_tracks))
    gates.append(([sink], "PD"))

    # M1 and its half copy in one common-centroid row above M2
    n_nets = ["VSS", "Y", "VPC"]
    bottom = m_top + WELL_GAP + 0.145
    base = bottom + 0.8 + 0.7 + 0.8 * (len(n_nets) - 1)
    n_tracks = tracks_below(base, n_nets)
    reference = matched_row(sheet, r_ring[2] + 2.0, base, "n", L_MIRROR, [REFERENCE], "X", "VSS")
    n_ring = (reference[0].x - 1.0, bottom, reference[-1].right + 1.0, reference[0].bar_top + 1.0)
    tap_ring(sheet, *n_ring, "p")
    rings.append(("VSS", n_ring, n_tracks))
    points.append((reference, n_tracks))
    lines.append((reference, "X"))

    # pfet cascode row on CY's top edge, the mirror rows above it, all
    # centred on one axis. The cascode row's tracks lie under CY and its
    # fingers under a met2 shield on VSS.
    p_nets = ["VDD", "AY", "AD"]
    c_nets = ["VDD", "AD", "Y", "AY", "D"]
    mirror_width = row_width(MIRROR[:1], L_MIRROR)
    cascode_width = row_width(CASCODE, L_PFET_CASCODE)
    axis = x0 + max(mirror_width, cascode_width) / 2
    base = cy[1] + cy[3]
    c_tracks = tracks_below(base, c_nets)
    cascode = matched_row(sheet, axis - cascode_width / 2, base, "p", L_PFET_CASCODE, CASCODE, "VPC", "VDD")
    mirror, mirror_tracks = [], []
    top = max(d.bar_top for d in cascode)
    for nets in MIRROR:
        base = top + 0.5 + 0.7 + 0.8 * (len(p_nets) - 1)
        mirror_tracks.append(tracks_below(base, p_nets))
        mirror.append(matched_row(sheet, axis - mirror_width / 2, base, "p", L_MIRROR, [nets], "VPB", "VDD"))
        top = max(d.bar_top for d in mirror[-1])
    points += [(cascode, c_tracks)] + list(zip(mirror, mirror_tracks))
    lines += [(cascode, "VPC")] + [(devices, "VPB") for devices in mirror]

    # VPB and VPC pull-ups for power-down in the mirror's n-well, within the
    # upper mirror row's height, where no met2 of the rows passes
    l_nets = ["VDD", "VPB", "VPC"]
    lift = Mos(sheet, max(cascode[-1].right, mirror[0][-1].right) + 1.5, mirror[1][0].y + 5.0, "p", 1.0, 1.0,
               ["VPB", "VDD", "VPC"])
    l_tracks = tracks_below(lift.y, l_nets)
    p_ring = (x0 - 1.0, min(c_tracks.values()) - 0.8, lift.right + 1.0, top + 1.0)
    tap_ring(sheet, *p_ring, "n")
    sheet.box("nwell", p_ring[0] - 0.45, p_ring[1] - 0.45, p_ring[2] + 0.45, p_ring[3] + 0.45)
    rings.append(("VDD", p_ring, c_tracks))
    points.append(([lift], l_tracks))
    gates.append(([lift], "PDB"))

    # Rb and Rz right of the pfets, their tracks within the lower mirror
    # row's height
    b_nets = ["VPB", "VPC", "DZ", "VDD", "VSS"]
    base = max(mirror_tracks[0].values()) + 0.9 + 0.7 + 0.8 * (len(b_nets) - 1)
    b_tracks = tracks_below(base, b_nets)
    rb_x = p_ring[2] + 0.45 + WELL_GAP + 0.145 + 1.2
    b_heads, b_right = resistor_group(sheet, rb_x, base, RB_WIDTH, RB_LENGTH, 4)
    z_heads, z_right = resistor_group(sheet, b_right + 1.5, base, R_WIDTH, RZ_LENGTH, 2)
    for k in range(3):
        end = 1 if k % 2 == 0 else 0
        bridge(sheet, b_heads[k][end], b_heads[k + 1][end])
    bridge(sheet, z_heads[0][1], z_heads[1][1])
    b_points = [(b_heads[0][0], "VPB"), (b_heads[3][0], "VPC"), (z_heads[0][0], "DZ"), (z_heads[1][0], "VDD")]
    b_ring = (rb_x - 1.0, min(b_tracks.values()) - 0.8, z_right + 1.0, base + 4.16 + RB_LENGTH + 1.0)
    tap_ring(sheet, *b_ring, "p")
    rings.append(("VSS", b_ring, b_tracks))
    points.append(([(x, y, net) for (x, y), net in b_points], b_tracks))

    # wiring
    right = max(box[2] for _, box, _ in rings)
    spines = Spines(sheet, ["X", "Y", "VSS", "PD", "VPC", "VPB", "AY", "AD", "PDB", "VDD", "D", "DZ"],
                         right + 2.0)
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

    # Shield over the cascode fingers, from above the row's tracks to below
    # its gate bars, tied to the VSS spine. It keeps 0.3 um from the pads
    # below, because met2 wider than 3 um needs 0.28 um.
    left, right = cascode[0].x - 0.5, cascode[-1].right + 0.5
    bottom = max(c_tracks.values()) + 0.32 + 0.3
    sheet.box("met2", left, bottom, right, cascode[0].y + FINGER + 0.6)
    spines.run("VSS", right - 0.16, bottom + 0.16)

    # loop capacitors over the devices. CD's tabs stay above the start-up's
    # MIM, which sits beside CD's lower corner.
    mim(sheet, *cy)
    mim(sheet, *cd)
    spines.plates(cy, "VSS", "Y")
    spines.plates(cd, "DZ", "D", low=cd[1] + 14.0)
    spines.finish(["VDD", "VSS", "VPB", "VPC", "X", "Y", "D", "PD", "PDB"], own_ends=True)
    return sheet
