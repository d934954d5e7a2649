# ---------------------------------------------------------------
# bias_startup.py   drawn start-up
# ---------------------------------------------------------------
from parts import ISLAND_GAP, STRIP, Mos, Sheet, Spines, mim, tap_ring, tracks_below

# The MIM sits above and right of the devices. With the cell placed at
# (1.0, 42.0) in bias_core, the devices lie in the window under CY and the
# MIM beside CD's lower corner, clear of both plates.
MIM_X = 61.7
MIM_Y = 31.7


def draw(layout):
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
    cap = (MIM_X, MIM_Y, 10.0, 10.0)
    mim(sheet, *cap)
    spines.plates(cap, "N", "VDD", reach=1.6)
    spines.finish(["VDD", "VSS", "KICK", "SENSE", "SEED", "DRAIN", "PD", "PDB"], own_ends=True)
    return sheet
