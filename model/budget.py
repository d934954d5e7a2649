# ---------------------------------------------------------------
# budget.py   signed error budget of the output current
# ---------------------------------------------------------------
import argparse
import csv
import datetime
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.table import MeasureError, run
from model import core, output, trim
from model.blocks import SUPPLY_RANGE

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "dapple_bias.limits.toml"
TARGET_UA = 10.0
TRIMMED_LIMIT = 0.05
VOUT_RANGE_LOW = 0.4
SIGMAS = 3

# trim reach: 9.5 uA at code 15 up to 10.5 uA at code 0
REACH = (9.5 / trim.nominal_ratio(15) / TARGET_UA - 1, 10.5 / trim.nominal_ratio(0) / TARGET_UA - 1)

# kit constants
PELGROM_MV_UM = {"nfet_01v8": 3.36, "nfet_01v8_lvt": 5.46, "pfet_01v8": 5.86}
RESISTOR_SPREAD = {"high": 0.14, "low": -0.15}

# The transistor figures are magnitudes, so the comparison is on size; the
# signs of lambda and s are held by the model bench's agreement at 0.4 V,
# VDD and both supplies. Supply and compliance agree to 0.1 percentage
# point, a fiftieth of the trimmed limit, or 25% of the figure where that
# is larger. The mismatch figure is the sigma of 30 samples, whose own 95%
# interval is about +/-26%, so it agrees to 30%.
TOLERANCE = {
    "supply": (0.1, 0.25),
    "compliance": (0.1, 0.25),
    "mismatch": (0.0, 0.30),
}

# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------


def threshold_line(dvth, vgs1, gm1_r):
    """dI/I = (dVth / Vgs1) / (1 - 1/(gm1 R))"""
    return dvth / vgs1 * core.loop_factor(gm1_r)


def resistor_line(dr, gm1_r):
    """dI/I = -(dR/R) / (1 - 1/(gm1 R))"""
    return -dr * core.loop_factor(gm1_r)


def pelgrom_sigma(constant, width, length):
    """sigma(Vth) of one device, A / sqrt(W L)"""
    return constant / math.sqrt(width * length)


def core_ratio_gain(gm1_r):
    """dI/I per relative change of M1's current against R's, 1 / (gm1 R - 1)"""
    return 1.0 / (gm1_r - 1.0)


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def far_end(low, high, centre):
    """The end of a range farther from centre, the high end on a tie."""
    return low if centre - low > high - centre + 1e-12 else high


def supply_line(s, vdd_c):
    """s (VDD - VDD_c) at the end of 1.62 to 1.98 V farther from VDD_c"""
    return s * (far_end(*SUPPLY_RANGE, vdd_c) - vdd_c)


def compliance_line(lam, vdd):
    """lambda (V_OUT - 0.9 V) at the end of 0.4 V to VDD farther from 0.9 V"""
    return lam * (far_end(VOUT_RANGE_LOW, vdd, output.VOUT_NOMINAL) - output.VOUT_NOMINAL)


def supply_change(s):
    """Change over the whole supply range, as the supply bench reads it"""
    return abs(s) * (SUPPLY_RANGE[1] - SUPPLY_RANGE[0])


def compliance_change(lam, vdd):
    """Largest change from 0.9 V over 0.4 V to VDD, as the compliance bench reads it"""
    return abs(lam) * max(output.VOUT_NOMINAL - VOUT_RANGE_LOW, vdd - output.VOUT_NOMINAL)


def untrimmed(p):
    """Mean of the four outputs at code 8, 0.9 V and the corner's supply, against 10 uA"""
    mean = np.mean([output.output_current(p, 8, output.VOUT_NOMINAL, p.vdd_c, k) for k in range(output.OUTPUTS)])
    return float(mean) * 1e6 / TARGET_UA - 1


def quantization(p):
    """Mean of the four outputs after the model's search, against 10 uA, and half the step beside it"""
    code, currents = output.trimmed(p, TARGET_UA)
    means = [np.mean([output.output_current(p, c, output.VOUT_NOMINAL, p.vdd_c, k)
                      for k in range(output.OUTPUTS)]) * 1e6 for c in range(trim.CODES)]
    neighbours = [c for c in (code - 1, code + 1) if 0 <= c < trim.CODES]
    half_step = max(abs(means[c] - means[code]) for c in neighbours) / 2 / TARGET_UA
    return code, float(np.mean(currents)) / TARGET_UA - 1, half_step


# ----------------------------------------------------------------------------
# Mirror mismatch
# ----------------------------------------------------------------------------


def cell_device(cell, instance):
    """Model name, W and L in um of one device of a cell netlist."""
    for line in (ROOT / "cells" / f"{cell}.sp").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0].lower() == instance.lower():
            sizes = dict(re.findall(r"\b([wl])=([0-9.]+)", line.split("$")[0].lower()))
            model = next((field for field in fields if field.startswith("sky130_fd_pr__")), None)
            if model is None or set(sizes) != {"w", "l"}:
                raise MeasureError(f"{cell}.sp: {instance} has no kit model, w and l")
            return model.removeprefix("sky130_fd_pr__"), float(sizes["w"]), float(sizes["l"])
    raise MeasureError(f"{cell}.sp: no device {instance}")


def device_sigma(cell, instance):
    """sigma(Vth) in V of one device at its netlist size"""
    model, width, length = cell_device(cell, instance)
    return 1e-3 * pelgrom_sigma(PELGROM_MV_UM[model], width, length)


def fixed_leg_sigma():
    """sigma(Vth) of the trim DAC's fixed leg from its nine units: three single
    units and a six-unit stack in parallel, each weighted by its share of the
    leg's current (1, 1, 1 and 1/6 of a unit's); a stack moves by the mean
    of its units' shifts"""
    singles = [device_sigma("bias_trim", f"XMF{n}") for n in range(1, 4)]
    stack = rss([device_sigma("bias_trim", f"XMFS_{n}") for n in range(1, 7)]) / 6
    return rss(singles + [stack / 6]) / (3 + 1 / 6)


@dataclass
class Mismatch:
    core_m1: float              # M1's own threshold, through the loop
    core_pair: float            # pfet legs into Y and into D
    trim_dac: float             # code 8 legs against the core's leg into D
    reference: float            # distribution reference device
    output: float               # one output's bottom device

    @property
    def common(self):
        return rss([self.core_m1, self.core_pair, self.trim_dac, self.reference])

    @property
    def untrimmed(self):
        return rss([self.common, self.output])

    @property
    def trimmed(self):
        """One output against the mean of four, which the search sets to 10 uA"""
        return self.output * math.sqrt(1 - 1 / output.OUTPUTS)

    @property
    def pair(self):
        """sigma of (I0 - I3) over their mean, as the mismatch bench reads it"""
        return math.sqrt(2) * self.output


def mismatch(vgs1, gm1_r, gm_id):
    """Current sigmas from the kit's Pelgrom constants; gm_id holds gm/I of
    the core mirror, the trim fixed leg and the output bottom device."""
    unit = device_sigma("bias_core", "xpd")
    fixed = trim.FIXED * fixed_leg_sigma()
    leg = 8 * trim.STEP * device_sigma("bias_trim", "XM3")
    return Mismatch(
        core_m1=device_sigma("bias_core", "xm1") / vgs1 * core.loop_factor(gm1_r),
        core_pair=gm_id["core"] * math.sqrt(2) * unit * core_ratio_gain(gm1_r),
        trim_dac=math.sqrt((gm_id["core"] * unit) ** 2 + (gm_id["trim"] * fixed) ** 2
                           + (gm_id["trim"] * leg) ** 2),
        reference=gm_id["output"] * device_sigma("bias_distribution", "xref_bottom"),
        output=gm_id["output"] * device_sigma("bias_distribution", "xbottom0"),
    )


# ----------------------------------------------------------------------------
# Budget of one corner
# ----------------------------------------------------------------------------


@dataclass
class Budget:
    corner: str
    p: output.Parameters
    dvth: float
    dr: float
    spread: Mismatch
    typical: float              # untrimmed output at tt against 10 uA
    threshold: float
    resistor: float
    other: float                # rest of the model's untrimmed change from tt
    compliance: float
    supply: float
    code: int
    quantization: float
    half_step: float

    def before(self):
        """Untrimmed output at the trim point, code 8, 0.9 V, the corner's supply"""
        return [self.typical, self.threshold, self.resistor, self.other], SIGMAS * self.spread.untrimmed

    def after(self):
        return [self.compliance, self.supply, self.quantization], SIGMAS * self.spread.trimmed


def worst_sum(systematic, random):
    """Signed sum with the random line added in the same direction"""
    total = sum(systematic)
    return total + math.copysign(random, total)


def corner_budget(corner, p, tt, dvth, dr, gm_id):
    detail = p.detail
    threshold = threshold_line(dvth, detail["vgs1_v"], detail["gm1_r"])
    resistor = resistor_line(dr, detail["gm1_r"])
    change = (1 + untrimmed(p)) / (1 + untrimmed(tt)) - 1
    code, residual, half_step = quantization(p)
    return Budget(
        corner=corner, p=p, dvth=dvth, dr=dr,
        spread=mismatch(detail["vgs1_v"], detail["gm1_r"], gm_id),
        typical=untrimmed(tt), threshold=threshold, resistor=resistor, other=change - threshold - resistor,
        compliance=compliance_line(p.lam, p.vdd_c), supply=supply_line(p.s, p.vdd_c),
        code=code, quantization=residual, half_step=half_step)


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in limits["corner"]}


def values(folder):
    """Figures of a signoff run folder, as (row, where, value)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        return [(row["row"], row["where"], float(row["value"])) for row in csv.DictReader(stream)]


def at_corner(figures, row, corner, **conditions):
    """Values of one row at one corner, each condition name=value in its place."""
    found = []
    for name, where, value in figures:
        fields = where.split()
        if name != row or not fields or fields[0] != corner:
            continue
        if all(f"{key}={value_}" in fields for key, value_ in conditions.items()):
            found.append(value)
    return found


def model_parameters(folder, corner):
    folders = sorted((Path(folder) / "spec" / "model").glob(f"{corner}_temp_*"))
    if len(folders) != 1:
        raise MeasureError(f"model run of {corner}: {len(folders)} folders under {folder}/spec/model")
    return output.Parameters.read(folders[0] / "model_params.json")


def one(found, what):
    if len(found) != 1:
        raise MeasureError(f"{what}: {len(found)} values, one expected")
    return found[0]


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------


def percent(value, signed=True):
    return f"{100 * value:+7.2f}" if signed else f"{'+/-':>3}{100 * value:4.2f}"


def verdict(ok):
    return "pass" if ok else "FAIL"


def print_budget(b, corner):
    p, d = b.p, b.p.detail
    print(f"== {b.corner}: process {corner['process']}, res {corner.get('res', 'typical')}, "
          f"{p.vdd_c:.2f} V, {p.temp:g} C")
    print(f"   I = {1e6 * p.current:.3f} uA, Vgs1 = {d['vgs1_v']:.4f} V, R = {d['resistance_ohm'] / 1e3:.2f} kohm, "
          f"gm1 R = {d['gm1_r']:.2f}, loop factor {d['loop_factor']:.4f}, lambda = {100 * p.lam:+.4f} %/V, "
          f"s = {100 * p.s:+.4f} %/V, code {b.code}")
    print(f"   {'line':<50}{'before trim %':>14}{'after trim %':>14}")
    rows = [
        ("typical untrimmed output against 10 uA", percent(b.typical), ""),
        (f"nfet threshold, dVth {1e3 * b.dvth:+.1f} mV", percent(b.threshold), ""),
        (f"res_high_po, dR/R {100 * b.dr:+.0f}%", percent(b.resistor), ""),
        ("remainder to the model's untrimmed output", percent(b.other), ""),
        (f"mirror mismatch, {SIGMAS} sigma", percent(SIGMAS * b.spread.untrimmed, False),
         percent(SIGMAS * b.spread.trimmed, False)),
        (f"channel-length modulation at {far_end(VOUT_RANGE_LOW, p.vdd_c, output.VOUT_NOMINAL):.2f} V", "",
         percent(b.compliance)),
        (f"supply at {far_end(*SUPPLY_RANGE, p.vdd_c):.2f} V", "", percent(b.supply)),
        (f"trim quantization, half step {100 * b.half_step:.2f}%", "", percent(b.quantization)),
    ]
    for label, before, after in rows:
        print(f"   {label:<50}{before:>14}{after:>14}")

    before, after = b.before(), b.after()
    before_sum, after_sum = worst_sum(*before), worst_sum(*after)
    before_rss, after_rss = rss(before[0] + [before[1]]), rss(after[0] + [after[1]])
    print(f"   {'sum, mismatch added in its direction':<50}{percent(before_sum):>14}{percent(after_sum):>14}")
    print(f"   {'root sum of squares':<50}{percent(before_rss, False):>14}{percent(after_rss, False):>14}")
    reach_ok = REACH[0] <= before_sum <= REACH[1]
    trimmed_ok = abs(after_sum) <= TRIMMED_LIMIT and abs(b.quantization) <= b.half_step + 1e-9
    print(f"   {'limit: trim reach, then the specification':<50}"
          f"{f'{100 * REACH[0]:+.1f}..{100 * REACH[1]:+.1f}':>14}{f'+/-{100 * TRIMMED_LIMIT:.1f}':>14}")
    print(f"   {'verdict':<50}{verdict(reach_ok):>14}{verdict(trimmed_ok):>14}")
    return reach_ok and trimmed_ok


def compare(label, model_value, transistor, kind):
    floor, share = TOLERANCE[kind]
    allowed = max(floor, share * abs(transistor))
    ok = abs(model_value - transistor) <= allowed
    print(f"   {label:<50}{model_value:>10.4f}{transistor:>12.4f}{allowed:>11.4f}  {verdict(ok)}")
    return ok


def print_comparison(b, figures):
    p = b.p
    print(f"   {'model against transistors, %':<50}{'model':>10}{'transistors':>12}{'tolerance':>11}")
    supply = at_corner(figures, "supply_change", b.corner, code=8)
    compliance = at_corner(figures, "compliance", b.corner)
    if not supply or not compliance:
        raise MeasureError(f"no supply_change at code 8 or no compliance figure at {b.corner}")
    ok = compare("supply change 1.62 to 1.98 V, code 8", 100 * supply_change(p.s), max(supply), "supply")
    ok &= compare("compliance change 0.4 V to VDD", 100 * compliance_change(p.lam, p.vdd_c),
                  max(compliance), "compliance")

    # the sampled rows give one sigma, at the corners that have samples
    for name, where, value in figures:
        if name == "mismatch" and where.split()[0] == b.corner:
            count = re.search(r"sigma of (\d+) samples", where)
            if not count:
                raise MeasureError(f"mismatch at {b.corner}: not a sigma ({where})")
            ok &= compare(f"pair mismatch sigma, {count.group(1)} samples", 100 * b.spread.pair, value, "mismatch")
    return ok


def main():
    parser = argparse.ArgumentParser(prog="python3 -m model.budget")
    parser.add_argument("runs", help="run folder of the model, supply, compliance and mismatch benches")
    parser.add_argument("devices", help="run folder of the budget_devices bench")
    parser.add_argument("--corner", default=None, help="corners with commas, default all")
    args = parser.parse_args()

    table = corners()
    names = args.corner.split(",") if args.corner else list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise MeasureError(f"no corner {unknown[0]} in {LIMITS.name}")
    figures = values(args.runs)
    devices = values(args.devices)

    def device(row, name):
        return one(at_corner(devices, row, name), f"{row} at {name}")

    vth_tt = 1e-3 * device("m1_threshold", "tt")
    tt = model_parameters(args.runs, "tt")
    print(f"error budget, {datetime.date.today().isoformat()}, runs {args.runs} and {args.devices}")
    print("dVth: M1's BSIM4 threshold at the corner less that at tt, at the same temperature")
    print("dR/R: the kit's documented res_high_po spread")
    print("mismatch: the kit's Pelgrom constants at the sizes in the cell netlists")

    ok = True
    for name in names:
        corner = table[name]
        p = model_parameters(args.runs, name)
        gm_id = {"core": device("core_mirror_gm_id", name), "trim": device("trim_fixed_gm_id", name),
                 "output": device("output_gm_id", name)}
        dvth = 1e-3 * device("m1_threshold", name) - vth_tt
        b = corner_budget(name, p, tt, dvth, RESISTOR_SPREAD.get(corner.get("res"), 0.0), gm_id)
        ok &= print_budget(b, corner)
        ok &= print_comparison(b, figures)
    print(f"budget: {'every line within its limit and tolerance' if ok else 'FAIL'}")
    if not ok:
        raise SystemExit(1)


if __name__ == "__main__":
    run(main, "budget")
