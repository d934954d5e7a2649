# ---------------------------------------------------------------
# mismatch.py   Pelgrom sample of the outputs through the model
# ---------------------------------------------------------------
import math
import re

import numpy as np

from measure.table import MeasureError, read_table
from model import blocks, output, trim

# threshold constants of the kit, mV um
PELGROM_MV_UM = {
    "sky130_fd_pr__nfet_01v8":     3.36,
    "sky130_fd_pr__nfet_01v8_lvt": 5.46,
    "sky130_fd_pr__pfet_01v8":     5.86,
}

BITS = 4
LEGS = ("fixed",) + tuple(f"bit{j}" for j in range(BITS))
GATE_STEP = 2e-3
CURRENT_STEP = 0.01

# Devices whose threshold moves an output. Cascodes, switches and the
# follower move it only through their output resistance and are left out.
# A group is a series stack; the fixed trim leg is parallel branches of
# unit stacks, its three single units and its six-unit stack.
CORE_DEVICES = {"m1": ["xm1"], "py": ["xpy"], "pd": ["xpd"]}
TRIM_DEVICES = {"fixed": [[f"xmf{n}"] for n in range(1, 4)] + [[f"xmfs_{n}" for n in range(1, 7)]],
                "bit3": ["xm3"], "bit2": ["xm2_1", "xm2_2"],
                "bit1": [f"xm1_{n}" for n in range(1, 5)], "bit0": [f"xm0_{n}" for n in range(1, 9)]}
DISTRIBUTION_DEVICES = {"ref": ["xref_bottom"], **{f"out{k}": [f"xbottom{k}"] for k in range(output.OUTPUTS)}}


# ----------------------------------------------------------------------------
# Pelgrom sigmas from the cell netlists
# ----------------------------------------------------------------------------

def vth_sigma(model, width, length):
    """Threshold sigma in V of one device, W and L in um."""
    if model not in PELGROM_MV_UM:
        raise MeasureError(f"no mismatch constant for {model}")
    if width <= 0 or length <= 0:
        raise MeasureError(f"{model}: size must be positive")
    return 1e-3 * PELGROM_MV_UM[model] / math.sqrt(width * length)


def stack_sigma(parts):
    """Series stack of (model, W, L) parts of one kind: the total gate area counts."""
    models = {model for model, _, _ in parts}
    if len(models) != 1:
        raise MeasureError(f"stack mixes {sorted(models)}")
    area = sum(width * length for _, width, length in parts)
    return vth_sigma(models.pop(), area, 1.0)


def branches_sigma(branches):
    """Parallel branches, each a series stack of (model, W, L) parts: the
    leg's threshold shift is the branches' shifts weighted by their share of
    its current, which goes as each branch's W/L."""
    sigmas = [stack_sigma(parts) for parts in branches]
    weights = [1.0 / sum(length / width for _, width, length in parts) for parts in branches]
    total = sum(weights)
    return math.sqrt(sum((w / total * s) ** 2 for w, s in zip(weights, sigmas)))


def devices(path):
    """Every MOS of a cell netlist by lower-case name: (model, W, L), W in all fingers."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        model = next((f for f in fields if f.startswith("sky130_fd_pr__") and "fet" in f), None)
        if model is None:
            continue
        sizes = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", " ".join(fields).lower()))
        if set(sizes) != {"w", "l"}:
            raise MeasureError(f"{path.name}: {fields[0]} has no w and l")
        found[fields[0].lower()] = (model, float(sizes["w"]), float(sizes["l"]))
    return found


def device_sigmas(cells):
    """Threshold sigma of each matched group: core, trim legs, distribution."""
    sigmas = {}
    for name, groups in (("bias_core", CORE_DEVICES), ("bias_trim", TRIM_DEVICES),
                         ("bias_distribution", DISTRIBUTION_DEVICES)):
        table = devices(cells / f"{name}.sp")
        for group, members in groups.items():
            branches = members if isinstance(members[0], list) else [members]
            missing = [member for branch in branches for member in branch if member not in table]
            if missing:
                raise MeasureError(f"{name}: no device {missing[0]}")
            sigmas[group] = branches_sigma([[table[member] for member in branch] for branch in branches])
    return sigmas


# ----------------------------------------------------------------------------
# Sensitivities from block runs at the corner
# ----------------------------------------------------------------------------

def log_slope(low, high, step):
    if low <= 0 or high <= 0:
        raise MeasureError("sensitivity run: current not positive")
    return (math.log(high) - math.log(low)) / step


def sensitivities(folder, header, netlist, vdd, temp):
    """gm/I of the mirror devices and the trim leg shares, from the block runs in
    folder and two short runs in folder/gm with the gate line or the reference moved."""
    gm_folder = folder / "gm"
    gm_folder.mkdir(exist_ok=True)
    vdd_c = round(float(vdd), 6)
    loop = blocks.closed_loop(folder)[vdd_c]
    legs = blocks.trim_table(folder)
    mirror = blocks.distribution_table(folder)
    codes = [0] + [1 << j for j in range(BITS)]

    # trim legs and the core's unit leg with VPB moved either way
    rows = ""
    for code in codes:
        b0, b1, b2, b3 = blocks.bits(code, vdd_c)
        for shift in (-GATE_STEP, GATE_STEP):
            rows += blocks.TRIM_ROW.format(vdd=vdd_c, code=code, vpb=loop["vpb"] + shift, vpc=loop["vpc"],
                                           vd=loop["vd"], vitrim=mirror[vdd_c, code]["vitrim"],
                                           vicas=mirror[vdd_c, code]["vicas"], b0=b0, b1=b1, b2=b2, b3=b3)
    blocks.simulate(gm_folder, "trim", "trim block: gate line moved", blocks.TRIM.format(vdd=vdd_c, rows=rows),
                    header, netlist, temp)
    table = read_table(gm_folder / "trim.dat", ["code", "itrim", "iunit"], min_rows=2 * len(codes))
    if [int(c) for c in table["code"]] != [c for c in codes for _ in (0, 1)]:
        raise MeasureError("gate-line run: rows out of order")
    itrim = {code: table["itrim"][2 * n: 2 * n + 2] for n, code in enumerate(codes)}

    # a pfet carries more current as VPB falls
    gate = {"fixed": -log_slope(*itrim[0], 2 * GATE_STEP)}
    for j in range(BITS):
        leg = itrim[1 << j] - itrim[0]
        gate[f"bit{j}"] = -log_slope(*leg, 2 * GATE_STEP)
    unit = -log_slope(*table["iunit"][:2], 2 * GATE_STEP)

    # shares of the legs in the unit current, from the block run
    shares = {"fixed": legs[vdd_c, 0][0] / legs[vdd_c, 0][2]}
    for j in range(BITS):
        shares[f"bit{j}"] = (legs[vdd_c, 1 << j][0] - legs[vdd_c, 0][0]) / legs[vdd_c, 1 << j][2]

    # distribution reference moved by 1 % either way at code 8
    held = mirror[vdd_c, 8]
    rows = "".join(blocks.DISTRIBUTION_ROW.format(vdd=vdd_c, code=8, itrim=f"{held['itrim'] * (1 + f):.9e}",
                                                  icas=f"{held['icas']:.9e}")
                   for f in (-CURRENT_STEP, CURRENT_STEP))
    blocks.simulate(gm_folder, "distribution", "distribution block: reference moved",
                    blocks.DISTRIBUTION.format(vdd=vdd_c, rows=rows, itrim_c=f"{held['itrim']:.9e}",
                                               icas_c=f"{held['icas']:.9e}"), header, netlist, temp)
    table = read_table(gm_folder / "distribution.dat", ["itrim", "vitrim"], min_rows=2)
    distribution = log_slope(table["itrim"][0], table["itrim"][1], table["vitrim"][1] - table["vitrim"][0])

    result = {"unit": unit, "gate": gate, "shares": shares, "distribution": distribution}
    if min([unit, distribution] + list(gate.values())) <= 0:
        raise MeasureError(f"sensitivity runs: gm/I not positive, {result}")
    return result


# ----------------------------------------------------------------------------
# Propagation
# ----------------------------------------------------------------------------

def draw(sigmas, samples, seed):
    """Threshold shift of each group, positive for more current, fixed seed."""
    rng = np.random.default_rng(seed)
    return {name: rng.normal(0.0, sigmas[name], samples) for name in sorted(sigmas)}


def core_error(u, vgs1, gm1_r, unit):
    """dI/I of the core: M1's threshold through the loop, and the pfet pair's
    ratio into Y and D, which M1 turns into a Vgs step of ratio / gm1."""
    ratio = unit * (u["py"] - u["pd"])
    return core_loop_factor(gm1_r) * (ratio / gm1_r - u["m1"] / vgs1)


def core_loop_factor(gm1_r):
    return 1.0 / (1.0 - 1.0 / gm1_r)


def leg_errors(u, core, sens):
    """dI/I of each trim leg. VPB is set by the unit leg into D, which carries the core current."""
    line = core / sens["unit"] - u["pd"]
    return {leg: sens["gate"][leg] * (u[leg] + line) for leg in LEGS}


def trim_error(code, legs, shares):
    """dITRIM/ITRIM of one code, the legs weighted by their share."""
    on = ["fixed"] + [f"bit{j}" for j in range(BITS) if (code >> j) & 1]
    return sum(shares[leg] * legs[leg] for leg in on) / sum(shares[leg] for leg in on)


def output_errors(u, gain):
    return np.stack([gain * (u[f"out{k}"] - u["ref"]) for k in range(output.OUTPUTS)], axis=-1)


def currents(p, sens, u):
    """Output currents in A, shape (samples, codes, outputs), at 0.9 V and the corner's supply."""
    nominal = np.array([[output.output_current(p, code, output.VOUT_NOMINAL, p.vdd_c, k)
                         for k in range(output.OUTPUTS)] for code in range(trim.CODES)])
    core = core_error(u, p.detail["vgs1_v"], p.detail["gm1_r"], sens["unit"])
    legs = leg_errors(u, core, sens)
    codes = np.stack([trim_error(code, legs, sens["shares"]) for code in range(trim.CODES)], axis=-1)
    outputs = output_errors(u, sens["distribution"])
    return nominal[None, :, :] * (1 + codes[:, :, None]) * (1 + outputs[:, None, :])


def pair_pct(sample, code=8):
    """200 (I0 - I3) / (I0 + I3) of each sample at one code."""
    return 200 * (sample[:, code, 0] - sample[:, code, 3]) / (sample[:, code, 0] + sample[:, code, 3])


def trimmed(sample, target_ua=10.0):
    """Each sample's own code search on the mean of its outputs; codes and currents in uA."""
    codes = np.array([trim.search(1e6 * row.mean(axis=1), target_ua) for row in sample])
    return codes, 1e6 * sample[np.arange(len(sample)), codes, :]
