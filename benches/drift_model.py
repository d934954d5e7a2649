# ---------------------------------------------------------------
# drift_model.py   error model at one temperature, every code
# ---------------------------------------------------------------
import os
from pathlib import Path

from measure.drift import MODEL_TABLE, write_model_table
from measure.table import print_figure, run
from model import blocks, output, trim


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])

    # parameters from block runs at this temperature
    runs = folder / "blocks"
    runs.mkdir(exist_ok=True)
    blocks.run_blocks(runs, header, netlist, vdd, temp=temp)
    p = blocks.parameters(runs, vdd, temp)
    p.write(folder / "model_params.json")

    # Every code is written, since the code is chosen by the transistors'
    # search in another run. The record takes the row of that code.
    currents = [[output.output_current(p, code, output.VOUT_NOMINAL, p.vdd_c, k) for k in range(output.OUTPUTS)]
                for code in range(trim.CODES)]
    write_model_table(folder / MODEL_TABLE, temp, currents)

    print_figure("core_ua", p.current * 1e6)


if __name__ == "__main__":
    run(main, "drift_model")
