# ---------------------------------------------------------------
# centroids.py   matched legs' centroids from the built GDS
# ---------------------------------------------------------------
import argparse
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from measure.table import MeasureError, run

# Every shape is drawn on the 5 nm grid, so a pattern that is symmetric as
# drawn centres within one step, while the least swap of two fingers moves a
# leg by a quarter of a 1.29 um finger pitch.
TOLERANCE_UM = 0.005
GRADIENT     = 0.005 / 100.0    # 0.5 % per 100 um, for the trim's y offsets
UNIT_LSB     = 8                # one trim unit is 24 %, eight steps of 3 %
CELLS        = ["bias_core", "bias_trim", "bias_distribution"]

LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
TEXTS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

Device = namedtuple("Device", "kind gate ends x y area")
Leg    = namedtuple("Leg", "cell name devices x y area")
Check  = namedtuple("Check", "cell leg reference axis offset result")


# ---------------------------------------------------------------
# extraction
# ---------------------------------------------------------------

def moments(region, dbu):
    """Area and first moments of a region, in um2 and um3."""
    area = sum_x = sum_y = 0.0
    for polygon in region.each():
        contours = [(list(polygon.each_point_hull()), 1)]
        contours += [(list(polygon.each_point_hole(k)), -1) for k in range(polygon.holes())]
        for points, sign in contours:
            a = m_x = m_y = 0.0
            for p, q in zip(points, points[1:] + points[:1]):
                cross = (p.x * q.y - q.x * p.y) * dbu * dbu
                a += cross / 2
                m_x += cross * (p.x + q.x) * dbu / 6
                m_y += cross * (p.y + q.y) * dbu / 6
            if a < 0:
                a, m_x, m_y = -a, -m_x, -m_y
            area += sign * a
            sum_x += sign * m_x
            sum_y += sign * m_y
    return area, sum_x, sum_y


class Extraction:
    """Devices and nets of one cell, as KLayout's netlist extraction finds
    them on the sky130 layers. Nets are keyed by cluster, named by labels."""

    def __init__(self, path, name):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            reason = str(error).splitlines()[0] if str(error) else "read failed"
            raise MeasureError(f"{path}: not a readable GDS ({reason})") from None
        top = layout.cell(name)
        if top is None:
            raise MeasureError(f"{path}: no cell named {name}")
        layout.flatten(top.cell_index(), -1, True)
        self.cell = name

        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l2n.threads = 1
        drawn = {key: l2n.make_polygon_layer(layout.layer(*spec), key) for key, spec in LAYERS.items()}
        texts = {key: l2n.make_text_layer(layout.layer(*spec), key + "_text") for key, spec in TEXTS.items()}

        # devices
        # The resistor bodies are cut out of the poly, so that a resistor
        # does not join the nets at its heads.
        poly = drawn["poly"] - drawn["polyres"]
        gate = poly & drawn["diff"]
        sd = drawn["diff"] - poly
        for key, region in (("poly_conductor", poly), ("gate", gate), ("sd", sd)):
            l2n.register(region, key)
        kinds = {
            "nfet_01v8": gate & drawn["nsdm"] - drawn["lvtn"],
            "nfet_01v8_lvt": gate & drawn["nsdm"] & drawn["lvtn"],
            "pfet_01v8": gate & drawn["psdm"] - drawn["lvtn"],
            "pfet_01v8_lvt": gate & drawn["psdm"] & drawn["lvtn"],
        }
        for kind, region in kinds.items():
            l2n.register(region, kind)
            l2n.extract_devices(db.DeviceExtractorMOS3Transistor(kind), {"SD": sd, "G": region, "P": poly})
        body = drawn["poly"] & drawn["polyres"]
        l2n.register(body, "res_body")
        l2n.extract_devices(db.DeviceExtractorResistor("res", 1.0), {"R": body, "C": poly})

        # connectivity
        # A via3 inside capm lands on the MIM top plate, not on the met3
        # bottom plate below it.
        via3 = drawn["via3"] - drawn["capm"]
        l2n.register(via3, "via3_plate_free")
        stack = [sd, drawn["licon"], drawn["li"], drawn["mcon"], drawn["met1"], drawn["via1"], drawn["met2"],
                 drawn["via2"], drawn["met3"], via3, drawn["met4"]]
        for region in stack + [drawn["tap"], poly]:
            l2n.connect(region)
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.connect(drawn["tap"], drawn["licon"])
        l2n.connect(poly, drawn["licon"])
        for key, text in texts.items():
            l2n.connect(drawn[key], text)
        l2n.extract_netlist()

        circuit = l2n.netlist().circuit_by_name(name)
        if circuit is None:
            raise MeasureError(f"{path}: extraction gives no circuit {name}")
        self.names = {net.cluster_id: net.name or net.expanded_name() for net in circuit.each_net()}
        self.devices = []
        for device in circuit.each_device():
            kind = device.device_class().name
            if kind == "res":
                ends = [device.net_for_terminal(device.device_class().terminal_id(t)) for t in ("A", "B")]
                self.devices.append(Device(kind, None, frozenset(n.cluster_id for n in ends if n), 0, 0, 0))
                continue
            terminal = device.device_class().terminal_id("G")
            net = device.net_for_terminal(terminal)
            ref = next(ref for ref in net.each_terminal()
                       if ref.device().id() == device.id() and ref.terminal_id() == terminal)
            area = sum_x = sum_y = 0.0
            for region in l2n.shapes_of_terminal(ref).values():
                a, m_x, m_y = moments(region, layout.dbu)
                area, sum_x, sum_y = area + a, sum_x + m_x, sum_y + m_y
            ends = [device.net_for_terminal(device.device_class().terminal_id(t)) for t in ("S", "D")]
            self.devices.append(Device(kind, net.cluster_id, frozenset(n.cluster_id for n in ends if n),
                                       sum_x / area, sum_y / area, area))

    def port(self, name):
        keys = [key for key, label in self.names.items() if label == name]
        if len(keys) != 1:
            found = "no net" if not keys else f"{len(keys)} nets"
            raise MeasureError(f"{self.cell}: {found} labelled {name}")
        return keys[0]

    def select(self, kind, gate, touching=None):
        return [d for d in self.devices if d.kind.startswith(kind) and d.gate == gate
                and (touching is None or touching in d.ends)]

    def far_end(self, devices, net, what):
        """The one net on the other side of devices that all touch net."""
        nets = set().union(*(d.ends for d in devices)) - {net}
        if len(nets) != 1:
            raise MeasureError(f"{self.cell}: {what} reach {len(nets)} nets past {self.names[net]}, not one")
        return nets.pop()

    def leg(self, name, devices):
        if not devices:
            raise MeasureError(f"{self.cell}: {name} not found")
        area = sum(d.area for d in devices)
        return Leg(self.cell, name, devices, sum(d.x * d.area for d in devices) / area,
                   sum(d.y * d.area for d in devices) / area, area)


# ---------------------------------------------------------------
# legs of each cell
# ---------------------------------------------------------------

def held(legs, pairs, axes="xy", limit=True):
    """One check an axis of each (leg, reference) pair."""
    checks = []
    for name, reference in pairs:
        leg, base = legs[name], legs[reference]
        for axis in axes:
            offset = round(getattr(leg, axis) - getattr(base, axis), 6) + 0.0
            result = "reported" if not limit else "pass" if abs(offset) <= TOLERANCE_UM else "FAIL"
            checks.append(Check(leg.cell, name, reference, axis, offset, result))
    return checks


def core(cell):
    vpb, vpc, x, y = (cell.port(name) for name in ("VPB", "VPC", "X", "Y"))
    legs = {}
    for side in ("Y", "D"):
        port = cell.port(side)
        cascodes = cell.leg(f"cascode into {side}", cell.select("pfet", vpc, port))
        inner = cell.far_end(cascodes.devices, port, f"cascodes into {side}")
        legs[f"mirror into {side}"] = cell.leg(f"mirror into {side}", cell.select("pfet", vpb, inner))
        legs[cascodes.name] = cascodes
    legs["M1"] = cell.leg("M1", cell.select("nfet", x, y))
    legs["MS"] = cell.leg("MS", cell.select("nfet", x, vpc))
    checks = held(legs, [("mirror into D", "mirror into Y"), ("cascode into D", "cascode into Y"), ("MS", "M1")])
    return list(legs.values()), checks, []


def chains(units, stops):
    """Units in series, joined through every net but the stops."""
    groups = []
    for unit in units:
        joined = [g for g in groups if any((unit.ends & other.ends) - stops for other in g)]
        merged = [unit] + [d for g in joined for d in g]
        groups = [g for g in groups if g not in joined] + [merged]
    return groups


def trim(cell):
    vdd, vpb, vpc, itrim, icas = (cell.port(name) for name in ("VDD", "VPB", "VPC", "ITRIM", "ICAS"))

    # switched cascode gates
    names = {}
    for k in range(4):
        switches = [d for d in cell.devices if d.gate == cell.port(f"TRIM{k}")]
        driven = set().union(*(d.ends for d in switches)) - {vpc, vdd}
        if len(driven) != 1:
            raise MeasureError(f"bias_trim: the switches on TRIM{k} drive {len(driven)} nets, not one")
        names[driven.pop()] = f"leg {k}"

    # series chains of units, named by their cascode gate and output
    units = [d for d in cell.devices if d.kind.startswith("pfet") and (d.gate in (vpb, vpc) or d.gate in names)]
    found = {}
    for chain in chains(units, {vdd, itrim, icas}):
        mirror = [d for d in chain if d.gate == vpb]
        cascode = [d for d in chain if d.gate != vpb]
        gates = {d.gate for d in cascode}
        outputs = set().union(*(d.ends for d in chain)) & {itrim, icas}
        if len(gates) != 1 or len(outputs) != 1 or len(mirror) != len(cascode):
            raise MeasureError(f"bias_trim: a chain of {len(mirror)} units and {len(cascode)} cascodes "
                               f"with {len(gates)} cascode gates and {len(outputs)} outputs")
        gate, output = gates.pop(), outputs.pop()
        if gate in names and output == itrim:
            name = names[gate]
        elif gate == vpc:
            name = "fixed leg" if output == itrim else "ICAS unit"
        else:
            raise MeasureError("bias_trim: a switched chain drives ICAS")
        found.setdefault(name, []).append((mirror, cascode))

    # the array's centre, midway across its mirror units and across its cascodes
    legs = {}
    for part, devices in (("mirror", [d for d in units if d.gate == vpb]),
                          ("cascode", [d for d in units if d.gate != vpb])):
        legs[f"{part} centre"] = Leg("bias_trim", f"{part} centre", devices,
                                     (min(d.x for d in devices) + max(d.x for d in devices)) / 2,
                                     (min(d.y for d in devices) + max(d.y for d in devices)) / 2,
                                     sum(d.area for d in devices))
    centre = legs["mirror centre"]
    gradient = []
    for name in [f"leg {k}" for k in range(4)] + ["fixed leg", "ICAS unit"]:
        if name not in found:
            raise MeasureError(f"bias_trim: {name} not found")
        mirror = cell.leg(f"{name} mirror", [d for m, _ in found[name] for d in m])
        cascode = cell.leg(f"{name} cascode", [d for _, c in found[name] for d in c])
        legs[mirror.name], legs[cascode.name] = mirror, cascode
        weight = sum(UNIT_LSB / len(m) for m, _ in found[name])
        error = sum(UNIT_LSB / len(m) * GRADIENT * (cell.leg(name, m).y - centre.y) for m, _ in found[name])
        gradient.append((name, weight, mirror.y - centre.y, error))

    matched = [f"leg {k}" for k in range(4)] + ["fixed leg"]
    pairs = [(f"{name} {part}", f"{part} centre") for name in matched for part in ("mirror", "cascode")]
    reported = [(f"ICAS unit {part}", f"{part} centre") for part in ("mirror", "cascode")]
    checks = held(legs, pairs, "x") + held(legs, pairs, "y", limit=False) + held(legs, reported, "xy", limit=False)
    return list(legs.values()), checks, gradient


def distribution(cell):
    vss, itrim, icas, rng = (cell.port(name) for name in ("VSS", "ITRIM", "ICAS", "RANGE"))
    legs = {}

    # reference branch
    cascode = cell.leg("reference cascode", cell.select("nfet", icas, itrim))
    middle = cell.far_end(cascode.devices, itrim, "the reference cascodes")
    legs[cascode.name] = cascode
    legs["reference bottom"] = cell.leg("reference bottom", cell.select("nfet", itrim, middle))

    # the filtered bottom gate line, behind the filter resistor
    filtered = {net for d in cell.devices if d.kind == "res" and itrim in d.ends for net in d.ends - {itrim}}

    # outputs of both ranges
    pairs = []
    for k in range(4):
        port = cell.port(f"IOUT{k}")
        cascodes = [d for d in cell.devices if d.kind.startswith("nfet") and port in d.ends and d.gate != port]
        second = {d.gate for d in cascodes} - {icas}
        for gate in second:
            if not any(d.gate == rng and d.ends == {gate, icas} for d in cell.devices):
                raise MeasureError(f"bias_distribution: output {k}'s cascode gate {cell.names[gate]} "
                                   "is not switched to ICAS by RANGE")
        for label, gates in (("first range", {icas}), ("second range", second)):
            devices = [d for d in cascodes if d.gate in gates]
            name = f"output {k} cascode, {label}"
            legs[name] = cell.leg(name, devices)
            middle = cell.far_end(devices, port, name)
            bottoms = [d for d in cell.devices if d.kind.startswith("nfet") and d.ends == {middle, vss}
                       and d.gate in filtered]
            name = f"output {k} bottom, {label}"
            legs[name] = cell.leg(name, bottoms)
            pairs += [(name, "reference bottom"), (f"output {k} cascode, {label}", "reference cascode")]
    return list(legs.values()), held(legs, pairs), []


MEASURES = {"bias_core": core, "bias_trim": trim, "bias_distribution": distribution}


def measure(folder, cells=CELLS):
    """Legs, checks and the trim's gradient errors of the cells' GDS."""
    legs, checks, gradient = [], [], []
    for name in cells:
        cell = Extraction(Path(folder) / f"{name}.gds", name)
        found = MEASURES[name](cell)
        legs += found[0]
        checks += found[1]
        gradient += found[2]
    return legs, checks, gradient


# ---------------------------------------------------------------
# report
# ---------------------------------------------------------------

def report(legs, checks, gradient):
    print(f"{'cell':<19}{'leg':<34}{'fingers':>8}{'gate um2':>11}{'x um':>11}{'y um':>11}")
    for leg in legs:
        print(f"{leg.cell:<19}{leg.name:<34}{len(leg.devices):>8}{leg.area:>11.2f}{leg.x:>11.3f}{leg.y:>11.3f}")
    print()
    print(f"{'cell':<19}{'leg':<34}{'reference':<20}{'axis':<6}{'offset um':>11}{'limit um':>10}  result")
    for check in checks:
        limit = f"{TOLERANCE_UM:>10.3f}" if check.result != "reported" else f"{'':>10}"
        print(f"{check.cell:<19}{check.leg:<34}{check.reference:<20}{check.axis:<6}{check.offset:>11.3f}{limit}"
              f"  {check.result}")
    if gradient:
        print()
        print(f"{'trim leg':<19}{'weight LSB':>11}{'mirror y offset um':>20}{'error LSB at 0.5 %/100 um':>28}")
        for name, weight, offset, error in gradient:
            print(f"{name:<19}{weight:>11.2f}{offset:>20.3f}{error:>28.4f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.centroids")
    parser.add_argument("folder", help="folder of the built GDS, one file a cell")
    parser.add_argument("--cell", action="append", choices=CELLS, help="this cell only, may be repeated")
    args = parser.parse_args()

    legs, checks, gradient = measure(args.folder, [cell for cell in CELLS if cell in (args.cell or CELLS)])
    report(legs, checks, gradient)
    failed = [check for check in checks if check.result == "FAIL"]
    if failed:
        raise MeasureError(f"{len(failed)} of {sum(c.result != 'reported' for c in checks)} checks fail "
                           "(FAIL above)")


if __name__ == "__main__":
    run(main, "centroids")
