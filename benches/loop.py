# ---------------------------------------------------------------
# loop.py   phase margin of both feedback loops of the core
# ---------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.loop_gain import break_gate, margins, tian
from measure.table import MeasureError, read_table, run

# break: gate net, drain or source net of the broken device, probe net, and
# the driver node as seen from the deck (Y and D are ports, wired at the top)
LOOPS = {
    "main": ("Y", "X", "YP", "xdut.y"),
    "follower": ("D", "VPB", "DP", "xdut.d"),
}
COLUMNS = ["drv_re", "drv_im", "load_re", "load_im", "ipr_re", "ipr_im"]

# The four leaf cells come in through the netlist, the broken core among
# them. Including cells/*.sp as well would bring back an unbroken core.

DECK = """loop: Tian double injection at each core loop break
.include {header}
.include {netlist}
.include cells/dapple_bias.sp
.include benches/fixture.sp
.param code=8 {probe_params}

vsupply   SRC    0   {{vdd}}
xfeed     SRC    VDD  supply_feed
xdrive    TRIM0  TRIM1  TRIM2  TRIM3  PD  RANGE  pin_drive  code={{code}}  level={{vdd}}
xdut      VDD 0 PD RANGE TRIM0 TRIM1 TRIM2 TRIM3 IOUT0 IOUT1 IOUT2 IOUT3  dapple_bias
vout0     IOUT0  0   0.9
vout1     IOUT1  0   0.9
vout2     IOUT2  0   0.9
vout3     IOUT3  0   0.9

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(xdut.x)
{runs}
.endc
.end
"""

RUN = """alterparam vac_{probe}={vac}
alterparam iac_{probe}={iac}
reset
ac dec 20 10 1g
let drv_re = real(v({driver}))
let drv_im = imag(v({driver}))
let load_re = real(v(xdut.xcore.{probe}))
let load_im = imag(v(xdut.xcore.{probe}))
let ipr_re = real(i(v.xdut.xcore.v{probe}))
let ipr_im = imag(i(v.xdut.xcore.v{probe}))
wrdata {name}_{injection}.dat drv_re drv_im load_re load_im ipr_re ipr_im
alterparam vac_{probe}=0
alterparam iac_{probe}=0
"""


def write_deck(folder, header, netlist_text):
    fingers = {}
    for name, (gate, channel, probe, _) in LOOPS.items():
        netlist_text, fingers[name] = break_gate(netlist_text, "bias_core", gate, channel, probe)
    probed = folder / "probed.spice"
    probed.write_text(netlist_text)

    params = " ".join(f"vac_{probe}=0 iac_{probe}=0" for _, _, probe, _ in LOOPS.values())
    runs = ""
    for name, (_, _, probe, driver) in LOOPS.items():
        runs += RUN.format(probe=probe.lower(), driver=driver, name=name, injection="v", vac=1, iac=0)
        runs += RUN.format(probe=probe.lower(), driver=driver, name=name, injection="i", vac=0, iac=1)
    deck = folder / "loop.sp"
    deck.write_text(DECK.format(header=header, netlist=probed, probe_params=params.lower(), runs=runs))
    return deck, fingers


def complex_column(table, stem):
    return table[f"{stem}_re"] + 1j * table[f"{stem}_im"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    deck, fingers = write_deck(folder, header, netlist_text)
    for name, count in fingers.items():
        print(f"{name}_fingers = {count}")

    log = folder / "loop.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"\berror\b", text, re.IGNORECASE):
        raise MeasureError(f"ngspice failed, see {log}")

    for name in LOOPS:
        voltage_run = read_table(folder / f"{name}_v.dat", ["frequency"] + COLUMNS, min_rows=20)
        current_run = read_table(folder / f"{name}_i.dat", ["frequency"] + COLUMNS, min_rows=20)
        if not np.array_equal(voltage_run["frequency"], current_run["frequency"]):
            raise MeasureError(f"{name}: the two injections have different frequencies")
        gain = tian(complex_column(voltage_run, "drv"), complex_column(voltage_run, "load"),
                    complex_column(current_run, "ipr"))
        phase_margin, unity_hz, gain_margin = margins(voltage_run["frequency"], gain)
        print(f"{name}_unity_mhz = {unity_hz / 1e6:.6g}")
        if gain_margin is None:
            print(f"{name}: phase stays above -180 degrees up to 1 GHz, no gain margin figure")
        else:
            print(f"gain_margin_db = {gain_margin:.6g}")
        print(f"phase_margin_deg = {phase_margin:.6g}")


if __name__ == "__main__":
    run(main, "loop")
