# ---------------------------------------------------------------
# loop_gain.py   loop break and Tian loop gain with margins
# ---------------------------------------------------------------
import re

import numpy as np

from measure.table import MeasureError

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_", re.IGNORECASE)
KIT_MODEL = re.compile(r"sky130_fd_pr__", re.IGNORECASE)
PASSIVE_MODEL = re.compile(r"sky130_fd_pr__(res|cap|diode)_", re.IGNORECASE)
COMMENT = re.compile(r"\s[$;].*")


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def instance(line):
    """Name, terminals, model and parameters of an x or m line: the leading
    fields without '=' are the name, the terminals and the model."""
    fields = COMMENT.sub("", line).split()
    if not fields or fields[0][0].lower() not in "xm":
        return None
    count = next((k for k, field in enumerate(fields) if "=" in field), len(fields))
    if count < 3:
        return None
    parameters = dict(field.lower().split("=", 1) for field in fields[count:] if "=" in field)
    return fields[0], fields[1:count - 1], fields[count - 1], parameters


def fingers(name, parameters):
    count = 1
    for key in ("nf", "m"):
        try:
            value = float(parameters.get(key, "1"))
        except ValueError:
            raise MeasureError(f"{name}: {key}={parameters[key]} is not a number") from None
        if value < 1 or value != round(value):
            raise MeasureError(f"{name}: {key}={parameters[key]} is not a whole count")
        count *= int(value)
    return count


def on_break(terminals, gate, channel):
    return (len(terminals) >= 3 and terminals[1].lower() == gate.lower()
            and channel.lower() in (terminals[0].lower(), terminals[2].lower()))


def definition(lines, cell):
    """Indices of the first body line and of the .ends line of cell."""
    spans = []
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            start = index + 1 if len(fields) > 1 and fields[1].lower() == cell.lower() else None
        elif keyword.startswith(".ends") and start is not None:
            spans.append((start, index))
            start = None
    if len(spans) != 1:
        raise MeasureError(f"{len(spans)} definitions of subcircuit {cell} in the netlist, one needed")
    return spans[0]


def break_gate(netlist, cell, gate, channel, probe):
    """Moves to net probe the gate of every MOS in cell whose gate is on
    net gate and whose drain or source is on net channel, and puts the two
    injection sources of the break in cell: v<probe> from gate to probe,
    with AC {vac_<probe>}, and i<probe> into gate, with AC {iac_<probe>}.
    Returns the netlist and the number of fingers moved (nf times m, summed
    over the device lines)."""
    lines = join_lines(netlist)
    first, ends = definition(lines, cell)

    # The probe net must be new, or the break would join it to another net.
    for index in range(first, ends):
        device = instance(lines[index])
        if device and probe.lower() in {terminal.lower() for terminal in device[1]}:
            raise MeasureError(f"{device[0]} in {cell} is already on net {probe}, the name of the break's probe net")

    # move
    moved = 0
    for index in range(first, ends):
        device = instance(lines[index])
        if device is None:
            continue
        name, terminals, model, parameters = device
        if MOS_MODEL.match(model) and len(terminals) == 4 and on_break(terminals, gate, channel):
            fields = lines[index].split()
            fields[2] = probe
            lines[index] = " ".join(fields)
            moved += fingers(name, parameters)
    if moved == 0:
        raise MeasureError(f"no MOS in {cell} with gate {gate} and drain or source {channel}")

    # A finger left behind would leave the loop half broken, so any device
    # still across the old gate and channel nets stops the bench. So does a
    # sub-cell on both nets, whose fingers the break cannot see.
    for index in range(first, ends):
        device = instance(lines[index])
        if device is None or PASSIVE_MODEL.match(device[2]):
            continue
        name, terminals, model, _ = device
        if on_break(terminals, gate, channel):
            raise MeasureError(f"{name} in {cell} still has its gate on {gate} and a channel terminal "
                               f"on {channel} after the break: a finger that cannot be moved")
        nets = {terminal.lower() for terminal in terminals}
        if not KIT_MODEL.match(model) and {gate.lower(), channel.lower()} <= nets:
            raise MeasureError(f"{name} in {cell} is an instance of {model} on both {gate} and {channel}: "
                               f"fingers inside it would not be broken")

    # injection sources
    lines[ends] = "\n".join([
        f"v{probe} {probe} {gate} dc 0 ac {{vac_{probe}}}",
        f"i{probe} 0 {gate} dc 0 ac {{iac_{probe}}}",
        lines[ends],
    ])
    return "\n".join(lines) + "\n", moved


def tian(driver_run1, load_run1, probe_current_run2):
    """Loop gain from two injections at one break: a series voltage source
    (load side minus driver side) in run 1, then a current into the driver
    side in run 2. Positive real at low frequency means negative feedback."""
    voltage_ratio = -driver_run1 / load_run1
    current_ratio = -(probe_current_run2 + 1) / probe_current_run2
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossing(x, y, level):
    """First x where y falls through level, interpolated in log x."""
    below = np.flatnonzero((y[:-1] >= level) & (y[1:] < level))
    if below.size == 0:
        return None, None
    k = below[0]
    fraction = (y[k] - level) / (y[k] - y[k + 1])
    return k, fraction


def margins(frequency, gain):
    """Phase margin at the first unity-gain crossing, and gain margin at the
    first crossing of -180 degrees, in degrees and dB."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or gain.size != frequency.size:
        raise MeasureError("loop gain needs at least two points, one per frequency")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(frequency) > 0):
        raise MeasureError("loop gain has a NaN or the frequencies are not rising")

    magnitude_db = 20 * np.log10(np.abs(gain))
    if magnitude_db[0] <= 0:
        raise MeasureError("loop gain is below unity at the lowest frequency")

    # A gain that starts near -180 degrees and rises towards -90 has one
    # right-half-plane pole: the circuit around the break is unstable on its
    # own, and the closed loop is stable with one counter-clockwise
    # encirclement of -1. Falling from -180 instead is a latch.
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    if phase[0] > 90:
        phase -= 360
    if phase[0] < -90:
        above_unity = phase[magnitude_db >= 0]
        if phase[0] > -135 or above_unity.max() - phase[0] < 45:
            raise MeasureError(f"loop gain starts at {phase[0]:.0f} degrees and does not rise: positive feedback")

    k, fraction = crossing(frequency, magnitude_db, 0.0)
    if k is None:
        raise MeasureError("loop gain never falls through unity in the sweep")
    unity_hz = frequency[k] * (frequency[k + 1] / frequency[k]) ** fraction
    unity_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    phase_margin = 180 + unity_phase

    k, fraction = crossing(frequency, phase, -180.0)
    gain_margin = None
    if k is not None:
        gain_margin = -(magnitude_db[k] + fraction * (magnitude_db[k + 1] - magnitude_db[k]))
    return phase_margin, unity_hz, gain_margin
