# ---------------------------------------------------------------
# drift.py   output current over temperature at the 27 C code
# ---------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.drift import COLD, HOT, OUTPUTS, ROOM, at, read_sweep, summary
from measure.table import MeasureError, print_figure, read_table, run
from measure.trim_choice import choose

CIRCUIT = """.include {header}
.include {netlist}
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code={code}

vsupply   SRC    0   {{vdd}}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={{code}}  level={{vdd}}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9
"""

# The header sets the corner's own temperature, so both decks move it with
# a DC temperature sweep. The sweep deck also takes an operating point at
# the corner's temperature, which must agree with the sweep there.

SEARCH = """drift: output current at every trim code, 27 C
{circuit}
.control
set num_threads=1
save i(vout0) i(vout1) i(vout2) i(vout3)
echo "code iout0 iout1 iout2 iout3" > trim.dat
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$k
  reset
  dc temp {room} {room} 1
  let sink0 = -i(vout0)
  let sink1 = -i(vout1)
  let sink2 = -i(vout2)
  let sink3 = -i(vout3)
  echo "$k $&sink0 $&sink1 $&sink2 $&sink3" >> trim.dat
end
.endc
.end
"""

SWEEP = """drift: output current against temperature at one code
{circuit}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vout0) i(vout1) i(vout2) i(vout3)
op
let sink0 = -i(vout0)
let sink1 = -i(vout1)
let sink2 = -i(vout2)
let sink3 = -i(vout3)
echo "iout0 iout1 iout2 iout3" > corner_op.dat
echo "$&sink0 $&sink1 $&sink2 $&sink3" >> corner_op.dat
dc temp {cold} {hot} 1
let iout0 = -i(vout0)
let iout1 = -i(vout1)
let iout2 = -i(vout2)
let iout3 = -i(vout3)
wrdata drift.dat iout0 iout1 iout2 iout3
.endc
.end
"""

# sweep against operating point, relative
AGREEMENT = 1e-4


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0 or re.search(r"\berror\b", log.read_text(), re.IGNORECASE):
        raise MeasureError(f"ngspice failed, see {log}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner_temperature = float(os.environ["SIGNOFF_TEMP"])

    # trim search at 27 C
    circuit = CIRCUIT.format(header=header, netlist=netlist, code=8)
    simulate(folder, "search", SEARCH.format(circuit=circuit, room=ROOM))
    code, _ = choose(folder / "trim.dat", 10.0)

    # sweep at the chosen code
    circuit = CIRCUIT.format(header=header, netlist=netlist, code=code)
    simulate(folder, "sweep", SWEEP.format(circuit=circuit, cold=COLD, hot=HOT))
    temperatures, currents = read_sweep(folder / "drift.dat")

    # sweep against the operating point at the corner's temperature
    table = read_table(folder / "corner_op.dat", OUTPUTS)
    operating = np.array([table[name][0] for name in OUTPUTS]) * 1e6
    swept = at(temperatures, currents, corner_temperature)
    if np.max(np.abs(swept / operating - 1)) > AGREEMENT:
        raise MeasureError(f"sweep at {corner_temperature:g} C disagrees with the operating point there: "
                           f"{swept.mean():.6g} against {operating.mean():.6g} uA")

    figures = summary(temperatures, currents)
    print(f"code = {code}")
    print_figure("iout_ua", figures["iout_ua"])
    print_figure("drift_pct", figures["drift_pct"])
    print_figure("drift_ppm_c", figures["drift_ppm_c"])


if __name__ == "__main__":
    run(main, "drift")
