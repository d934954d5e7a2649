# ---------------------------------------------------------------
# margins.py   least Vds - Vdsat of the core, trim and distribution
# ---------------------------------------------------------------
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from measure.table import MeasureError, print_figure, run

BLOCKS = {"bias_core": "core", "bias_trim": "trim", "bias_distribution": "distribution"}
LOGIC_NETS = {"pd", "pdb", "range", "rangeb", "trim0", "trim1", "trim2", "trim3"}
LEAST_CURRENT = 10e-9
PARAMETERS = ("vds", "vgs", "vdsat", "id")

DECK = "run.sp"
CELLS = "cells.spice"
SHOW = "margins_show.txt"

KIT_MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
KIT_CAPACITOR = re.compile(r"sky130_fd_pr__cap_")
SHOW_HEADER = re.compile(r"^\s*BSIM\w*:\s")

# nodes of the elements other than subcircuit calls
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2,
                 "e": 4, "g": 4, "q": 3, "j": 3}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""


@dataclass
class Subcircuit:
    name: str
    ports: list
    elements: list = field(default_factory=list)


@dataclass(eq=False)
class Mos:
    path: str
    block: str
    drain: str
    gate: str
    source: str
    model: str
    vds: float = math.nan
    vgs: float = math.nan
    vdsat: float = math.nan
    id: float = math.nan
    state: str = ""

    @property
    def show_name(self):
        return f"m.{self.path}.m{self.model}"

    @property
    def kind(self):
        return self.model.removeprefix("sky130_fd_pr__")

    @property
    def margin(self):
        return abs(self.vds) - self.vdsat

    @property
    def drive(self):
        # a finger drawn the other way round has its source at the named drain
        return max(self.vgs, self.vgs - self.vds)


@dataclass
class Block:
    name: str
    ports: set
    users: dict = field(default_factory=dict)

    def touch(self, net, device=None):
        self.users.setdefault(net, []).append(device)


def positional(fields):
    nodes = []
    for text in fields:
        if "=" in text or text == "params:":
            break
        nodes.append(text)
    return nodes


def logical_lines(path, folder, read, title):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    read.append(path.resolve())
    lines = []
    control = False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        if title and number == 1:
            continue
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith(".control"):
            control = True
        if control:
            control = not line.startswith(".endc")
            continue
        if line.startswith(".end") and not line.startswith(".ends"):
            break
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            lines[-1] += " " + line[1:]
            continue

        # only files inside the run folder are the circuit, the rest are the kit's models
        if line.startswith(".inc"):
            target = Path(line.split(maxsplit=1)[1].strip("'\""))
            if not target.is_absolute():
                target = path.parent / target
            if folder.resolve() in target.resolve().parents:
                lines.extend(logical_lines(target, folder, read, title=False))
            continue
        lines.append(re.sub(r"\s*=\s*", "=", line))
    return lines


def parse_element(line):
    fields = line.split()
    name, nodes = fields[0], positional(fields[1:])
    letter = name[0]
    if letter == "x":
        if len(nodes) < 2:
            raise MeasureError(f"instance {name}: no nodes")
        return Element(name, nodes[:-1], nodes[-1])
    if letter == "m":
        raise MeasureError(f"{name}: a MOS outside the kit's subcircuits, which show names otherwise")
    if letter not in ELEMENT_NODES:
        return Element(name, None)
    count = ELEMENT_NODES[letter]
    if len(nodes) < count:
        raise MeasureError(f"element {name}: fewer than {count} nodes")
    return Element(name, nodes[:count])


def read_netlist(folder):
    read = []
    lines = logical_lines(folder / DECK, folder, read, title=True)
    if (folder / CELLS).resolve() not in read:
        raise MeasureError(f"{folder / DECK} does not include {CELLS}")

    subcircuits = {}
    top = []
    current = None
    for line in lines:
        fields = line.split()
        keyword = fields[0]
        if keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit inside {current.name}")
            if len(fields) < 2 or fields[1] in subcircuits:
                raise MeasureError(f"subcircuit {' '.join(fields[1:2])} unnamed or defined twice")
            current = Subcircuit(fields[1], positional(fields[2:]))
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(".ends with no subcircuit")
            subcircuits[current.name] = current
            current = None
        elif not keyword.startswith("."):
            (top if current is None else current.elements).append(parse_element(line))
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return subcircuits, top


@dataclass
class Scope:
    path: str
    block: Block
    prefix: str
    ports: dict

    def net(self, node):
        if node in self.ports:
            return self.ports[node]
        if node in ("0", "gnd"):
            return node
        return self.prefix + node


def flatten(subcircuits, elements, scope, devices, blocks, depth=0):
    if depth > 20:
        raise MeasureError(f"subcircuits nested too deep at {scope.path}")
    for element in elements:
        path = f"{scope.path}.{element.name}" if scope.path else element.name
        if element.nodes is None:
            if scope.block is not None:
                raise MeasureError(f"{path}: element of an unknown kind in {scope.block.name}")
            continue
        nets = [scope.net(node) for node in element.nodes]

        # subcircuits of the project, with each block's nets named as in the block
        definition = subcircuits.get(element.model)
        if definition is not None:
            if len(nets) != len(definition.ports):
                raise MeasureError(f"{path}: {len(nets)} nodes for the {len(definition.ports)} ports "
                                   f"of {definition.name}")
            if definition.name in BLOCKS and scope.block is None:
                block = blocks.setdefault(definition.name, Block(BLOCKS[definition.name], set(definition.ports)))
                inner = Scope(path, block, "", {port: port for port in definition.ports})
            else:
                inner = Scope(path, scope.block, f"{scope.prefix}{element.name}.",
                              dict(zip(definition.ports, nets)))
            flatten(subcircuits, definition.elements, inner, devices, blocks, depth + 1)
            continue

        # the kit's devices
        if element.model and KIT_MOS.match(element.model):
            if len(nets) != 4:
                raise MeasureError(f"{path}: {len(nets)} nodes on a MOS")
            device = Mos(path, scope.block and scope.block.name, nets[0], nets[1], nets[2], element.model)
            devices.append(device)
            if scope.block is not None:
                scope.block.touch(nets[0], device)
                scope.block.touch(nets[2], device)
                scope.block.touch(nets[1])
                scope.block.touch(nets[3])
            continue

        # a capacitor carries no current, so it never splits a series stack
        capacitor = element.name[0] == "c" or (element.model and KIT_CAPACITOR.match(element.model))
        if scope.block is not None and not capacitor:
            for net in nets:
                scope.block.touch(net)


def netlist_devices(folder):
    subcircuits, top = read_netlist(folder)
    for name in BLOCKS:
        if name not in subcircuits:
            raise MeasureError(f"{CELLS} does not define {name}")
    devices = []
    blocks = {}
    flatten(subcircuits, top, Scope("", None, "", {}), devices, blocks)
    for name in BLOCKS:
        if name not in blocks:
            raise MeasureError(f"{name} is never instantiated from {DECK}")
    return devices, blocks


# ----------------------------------------------------------------------------
# Show table
# ----------------------------------------------------------------------------

def table_columns(path, page):
    for label in ("model",) + PARAMETERS:
        if label not in page["rows"]:
            raise MeasureError(f"{path}: table at line {page['line']} has no {label} row")
    columns = []
    for index, name in enumerate(page["device"]):
        values = {}
        for parameter in PARAMETERS:
            text = page["rows"][parameter][index]
            try:
                values[parameter] = float(text)
            except ValueError:
                values[parameter] = math.nan
            if not math.isfinite(values[parameter]):
                raise MeasureError(f"{path}: {parameter} of {name} is {text}")
        columns.append((name, page["rows"]["model"][index], values))
    return columns


def read_show(path):
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    columns = []
    page = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.lower().split()
        if not fields:
            continue
        if SHOW_HEADER.match(line):
            if page:
                columns += table_columns(path, page)
            page = None
            continue
        label = fields[0]
        if label == "device":
            if page:
                columns += table_columns(path, page)
            page = {"line": number, "device": fields[1:], "rows": {}}
            continue
        if page is None:
            raise MeasureError(f"{path}:{number}: line outside a device table")
        if label in page["rows"]:
            raise MeasureError(f"{path}:{number}: second {label} row in one table")
        if len(fields) - 1 != len(page["device"]):
            raise MeasureError(f"{path}:{number}: {label} has {len(fields) - 1} values "
                               f"for {len(page['device'])} devices")
        page["rows"][label] = fields[1:]
    if page:
        columns += table_columns(path, page)

    if not columns:
        raise MeasureError(f"{path}: no device")
    return columns


def model_matches(device, model):
    # ngspice names a model inside a subcircuit after the instance, path:model
    if ":" in model:
        return model.split(":", 1)[0] == device.path
    return device.path.startswith(model)


def assign(columns, devices):
    """Each column of the table onto exactly one device, from both of its cut names."""
    values_of = {}
    for name, model, values in columns:
        matches = [device for device in devices
                   if device.show_name.startswith(name) and model_matches(device, model)]
        if len(matches) != 1:
            raise MeasureError(f"show column {name} ({model}) matches {len(matches)} devices of the netlist")
        if matches[0] in values_of:
            raise MeasureError(f"{matches[0].path} is listed twice in the show table")
        values_of[matches[0]] = values

    if len(columns) != len(devices):
        missing = [device.path for device in devices if device not in values_of]
        raise MeasureError(f"show table lists {len(columns)} MOS, the netlist has {len(devices)}"
                           + (f", missing {', '.join(missing[:5])}" if missing else ""))
    for device, values in values_of.items():
        for parameter, value in values.items():
            setattr(device, parameter, value)


# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

@dataclass
class Unit:
    kind: str
    label: str
    current: float
    vds: float
    vdsat: float
    state: str = ""

    @property
    def margin(self):
        return self.vds - self.vdsat


def chain(fingers, joints):
    """The stack's fingers from one end to the other, each with the net it is entered by."""
    ends = [finger for finger in fingers if (finger.drain in joints) + (finger.source in joints) == 1]
    if len(ends) != 2:
        raise MeasureError(f"stack through {', '.join(sorted(joints))} is not a single chain")
    finger = ends[0]
    entry = finger.source if finger.drain in joints else finger.drain
    order = []
    while True:
        order.append((finger, entry))
        exit = finger.source if entry == finger.drain else finger.drain
        following = [other for other in fingers
                     if other is not finger and exit in joints and exit in (other.drain, other.source)]
        if not following:
            break
        finger, entry = following[0], exit
    if len(order) != len(fingers):
        raise MeasureError(f"stack through {', '.join(sorted(joints))} is not a single chain")
    return order


def stack_unit(fingers, joints):
    order = chain(fingers, joints)
    total = sum(finger.vds if entry == finger.drain else -finger.vds for finger, entry in order)
    head = max(fingers, key=lambda finger: finger.drive)

    # named from the source end
    last, last_entry = order[-1]
    start = order[0][1]
    end = last.source if last_entry == last.drain else last.drain
    if head is not order[0][0]:
        start, end = end, start
    label = f"stack of {len(fingers)} on {head.gate} from {start} to {end}"
    return Unit(head.kind, label, abs(head.id), abs(total), head.vdsat)


def parallel_unit(fingers, state):
    first = fingers[0]
    drain, source = (first.drain, first.source) if first.vds >= 0 else (first.source, first.drain)
    label = f"(d {drain}, g {first.gate}, s {source})"
    if len(fingers) > 1:
        label += f", {len(fingers)} fingers"
    least = min(fingers, key=lambda finger: finger.margin)
    current = sum(abs(finger.id) for finger in fingers)
    return Unit(first.kind, label, current, abs(least.vds), least.vdsat, state)


def block_units(block, members):
    # dummies and switches
    plain = []
    for device in members:
        if device.drain == device.gate == device.source:
            device.state = "dummy"
        elif device.gate in LOGIC_NETS:
            device.state = "switch"
        else:
            plain.append(device)

    # series stacks, joined through nets that touch two channels and nothing else
    joints = {}
    for net, users in block.users.items():
        if net in block.ports or len(users) != 2 or None in users or users[0] is users[1]:
            continue
        first, second = users
        if first.state or second.state or first.gate != second.gate or first.model != second.model:
            continue
        if {first.drain, first.source} != {second.drain, second.source}:
            joints[net] = users

    root = {device: device for device in plain}

    def find(device):
        while root[device] is not device:
            device = root[device]
        return device

    for first, second in joints.values():
        root[find(first)] = find(second)
    groups = {}
    for device in plain:
        groups.setdefault(find(device), []).append(device)

    units = []
    singles = []
    for fingers in groups.values():
        if len(fingers) == 1:
            singles.append(fingers[0])
        else:
            own = {net for net, users in joints.items() if users[0] in fingers}
            units.append(stack_unit(fingers, own))

    # parallel fingers, by gate and the pair of channel nets
    parallel = {}
    for device in singles + [device for device in members if device.state]:
        key = (device.state, device.model, device.gate, frozenset((device.drain, device.source)))
        parallel.setdefault(key, []).append(device)
    for (state, *_), fingers in parallel.items():
        units.append(parallel_unit(fingers, state))

    for unit in units:
        if not unit.state and unit.current < LEAST_CURRENT:
            unit.state = "off"
    return units


def describe(block, unit):
    text = f"margins: {block} {unit.kind} {unit.label}: "
    if unit.state:
        return text + f"{unit.current * 1e9:.3g} nA, {unit.state}, not counted"
    return text + (f"vds {unit.vds:.4f} V, vdsat {unit.vdsat:.4f} V, margin {unit.margin:.4f} V, "
                   f"{unit.current * 1e6:.3g} uA")


def margins(folder):
    folder = Path(folder)
    devices, blocks = netlist_devices(folder)
    assign(read_show(folder / SHOW), devices)

    report = []
    least = {}
    for block in blocks.values():
        units = block_units(block, [device for device in devices if device.block == block.name])
        counted = [unit for unit in units if not unit.state]
        report += [describe(block.name, unit) for unit in counted]
        report += [describe(block.name, unit) for unit in units if unit.state]
        if counted:
            least[block.name] = min(counted, key=lambda unit: unit.margin)
    return report, least


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.margins")
    parser.add_argument("folder", help="run folder with run.sp, cells.spice and margins_show.txt")
    args = parser.parse_args()

    report, least = margins(args.folder)
    for line in report:
        print(line, file=sys.stderr)
    missing = [block for block in BLOCKS.values() if block not in least]
    if missing:
        raise MeasureError(f"no counted device in {', '.join(missing)}")
    for block in BLOCKS.values():
        unit = least[block]
        print(f"margins: least of {block} {unit.kind} {unit.label}: {unit.margin:.4f} V", file=sys.stderr)
    sys.stderr.flush()
    for block in BLOCKS.values():
        print_figure(f"{block}_least_v", least[block].margin)


if __name__ == "__main__":
    run(main, "margins")
