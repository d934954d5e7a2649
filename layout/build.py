# ---------------------------------------------------------------
# build.py   writes the GDS of every drawn cell
# ---------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db

import bias_core
import bias_distribution
import bias_startup
import bias_trim

CELLS = [bias_core, bias_startup, bias_trim, bias_distribution]


def main(out):
    Path(out).mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        layout = db.Layout()
        layout.dbu = 0.001
        sheet = cell.draw(layout)
        layout.write(str(Path(out) / (sheet.cell.name + ".gds")))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
