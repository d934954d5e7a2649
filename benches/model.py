# ---------------------------------------------------------------
# model.py   error model against the transistors at one corner
# ---------------------------------------------------------------
import os
from pathlib import Path

import numpy as np

from measure import worst
from measure.table import MeasureError, print_figure, read_table, run
from model import blocks, output

ROOT = Path(__file__).resolve().parent.parent
VOUT_POINTS = (0.4, 0.9)

# whole macro at the agreement points, then its .noise at code 8 and 0.9 V
MACRO = """model: whole macro at the agreement points
.include {header}
.include {netlist}
.include {root}/cells/dapple_bias.sp
.include {root}/benches/fixture.sp
.param code=8 vsup={vdd} vload=0.9 range_pin=0

vsupply   SRC    0   dc {{vsup}}  ac 1
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={{code}}  range={{range_pin}}  level={{vsup}}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias

* one load source, an ammeter and a current probe for each output
vload     LOAD   0      {{vload}}
vout0     LOAD   IOUT0  0
vout1     LOAD   IOUT1  0
vout2     LOAD   IOUT2  0
vout3     LOAD   IOUT3  0
hprobe0   N0  0  vout0  1
hprobe1   N1  0  vout1  1
hprobe2   N2  0  vout2  1
hprobe3   N3  0  vout3  1

.control
set num_threads=1
echo "code vdd vout range vx iout0 iout1 iout2 iout3" > macro.dat
{rows}
alterparam code=8
alterparam vsup={vdd}
alterparam vload=0.9
alterparam range_pin=0
reset
op
echo "output in" > macro_noise.dat
foreach k 0 1 2 3
  noise v(N$k) vsupply lin 1 100k 100k
  echo "$k $&onoise_spectrum" >> macro_noise.dat
end
.endc
.end
"""

MACRO_ROW = """alterparam code={code}
alterparam vsup={vdd}
alterparam vload={vout}
alterparam range_pin={range_pin}
reset
op
let vx = v(xdut.x)
let sink0 = i(vout0)
let sink1 = i(vout1)
let sink2 = i(vout2)
let sink3 = i(vout3)
echo "{code} {vdd} {vout} {range_pin} $&vx $&sink0 $&sink1 $&sink2 $&sink3" >> macro.dat
"""


def agreement_points(vdd, codes):
    """(code, VDD, V_OUT, RANGE): the first range over both supplies and the output
    range, the second at 0.9 V and VDD at the corner's supply."""
    first = [(code, supply, vout, 0) for code in codes for supply in blocks.supplies(vdd)
             for vout in VOUT_POINTS + (supply,)]
    supply = round(float(vdd), 6)
    second = [(code, supply, vout, 1) for code in codes for vout in (output.VOUT_NOMINAL, supply)]
    return first + second


def run_macro(folder, header, netlist, vdd, points):
    rows = "".join(MACRO_ROW.format(code=code, vdd=supply, vout=vout, range_pin=range_pin)
                   for code, supply, vout, range_pin in points)
    deck = MACRO.format(header=header, netlist=netlist, root=ROOT, vdd=vdd, rows=rows)
    path = folder / "macro.sp"
    path.write_text(deck)
    blocks.run_deck(path)

    columns = ["code", "vdd", "vout", "range", "vx"] + [f"iout{k}" for k in range(output.OUTPUTS)]
    table = read_table(folder / "macro.dat", columns, min_rows=len(points))
    if len(table["code"]) != len(points):
        raise MeasureError(f"macro.dat: {len(table['code'])} rows for {len(points)} points")
    for n, point in enumerate(points):
        row = tuple(float(table[name][n]) for name in ("code", "vdd", "vout", "range"))
        if not np.allclose(row, point, rtol=0, atol=1e-9):
            raise MeasureError(f"macro.dat: row {n + 2} is not the point {point}")
    if np.any(table["vx"] < blocks.LEAST_VX):
        raise MeasureError(f"macro: V(X) below {blocks.LEAST_VX} V, the core is not running")
    noise = read_table(folder / "macro_noise.dat", ["output", "in"], min_rows=output.OUTPUTS)
    return table, noise["in"]


def write_agreement(path, points, model, transistors):
    lines = ["code vdd vout range " + " ".join(f"error{k}" for k in range(output.OUTPUTS))]
    for point, errors in zip(points, model / transistors - 1):
        lines.append(" ".join(f"{value:g}" for value in point) + " " + " ".join(f"{e:.6e}" for e in errors))
    path.write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # parameters from the block runs
    blocks.run_blocks(folder, header, netlist, vdd)
    p = blocks.parameters(folder, vdd, temp)
    p.write(folder / "model_params.json")
    code, trimmed = output.trimmed(p)

    # model against the transistors at the agreement points
    points = agreement_points(vdd, sorted({8, code}))
    table, macro_noise = run_macro(folder, header, netlist, p.vdd_c, points)
    transistors = np.stack([table[f"iout{k}"] for k in range(output.OUTPUTS)], axis=1)
    model = np.array([[output.output_current(p, point_code, vout, supply, k, range_pin)
                       for k in range(output.OUTPUTS)] for point_code, supply, vout, range_pin in points])
    error = worst.agreement(model, transistors)
    write_agreement(folder / "agreement.dat", points, model, transistors)

    # figures
    print_figure("core_ua", p.current * 1e6)
    print_figure("lambda_pct_v", 100 * p.lam)
    print_figure("s_pct_v", 100 * p.s)
    print(f"code = {code}")
    print_figure("trimmed_ua", worst.trimmed(trimmed))
    print_figure("noise_model_pa_rthz", 1e12 * max(blocks.model_noise(p, k) for k in range(output.OUTPUTS)))
    print_figure("noise_sim_pa_rthz", 1e12 * float(np.max(macro_noise)))
    print_figure("error_pct", 100 * error)


if __name__ == "__main__":
    run(main, "model")
