# ---------------------------------------------------------------
# test_measure_margins.py   saturation margins from the show table
# ---------------------------------------------------------------
import shutil

import pytest

STARTUP = ".subckt bias_startup VDD VSS KICK SENSE SEED DRAIN PD PDB"


@pytest.fixture
def run_folder(cases, tmp_path):
    # a copy of the run folder, each edit replacing every occurrence unless a count is given
    def make(*edits):
        folder = tmp_path / "run"
        shutil.copytree(cases / "margins_run", folder)
        for name, old, new, *count in edits:
            path = folder / name
            text = path.read_text()
            assert old in text
            path.write_text(text.replace(old, new, *count))
        return folder
    return make


def test_known_margins(run_folder, measure_tool):
    result = measure_tool("margins", run_folder())
    assert result.returncode == 0, result.stderr
    assert [name for name, _ in result.figures] == ["core_least_v", "trim_least_v", "distribution_least_v"]

    # the mirror's swapped finger, the stack's source end and the bottom below a swapped cascode
    assert result.values("core_least_v")[0] == pytest.approx(0.09, abs=1e-9)
    assert result.values("trim_least_v")[0] == pytest.approx(0.11, abs=1e-9)
    assert result.values("distribution_least_v")[0] == pytest.approx(0.15, abs=1e-9)
    assert "least of core pfet_01v8 (d d, g pg, s vdd), 2 fingers: 0.0900 V" in result.stderr
    assert "least of trim pfet_01v8 stack of 3 on vpb from vdd to m_3: 0.1100 V" in result.stderr
    assert "least of distribution nfet_01v8 (d mid0, g itrim, s vss): 0.1500 V" in result.stderr


def test_device_lines(run_folder, measure_tool):
    result = measure_tool("margins", run_folder())
    lines = result.stderr.splitlines()
    assert result.returncode == 0, result.stderr

    # one line a counted device or stack, the start-up left out
    counted = [line for line in lines if "margin " in line and "least of" not in line]
    assert len(counted) == 8
    assert not any("xstart" in line or " n," in line for line in lines)

    # the swapped cascode by its magnitude, the stack by its sum with the source end's Vdsat
    assert any("(d iout0, g icas, s mid0): vds 0.5500 V, vdsat 0.0900 V, margin 0.4600 V" in line
               for line in lines)
    assert any("stack of 3 on vpb from vdd to m_3: vds 0.2500 V, vdsat 0.1400 V" in line for line in lines)

    not_counted = [line for line in lines if line.endswith("not counted")]
    assert sum("dummy" in line for line in not_counted) == 2
    assert sum("switch" in line for line in not_counted) == 4
    assert sum(", off," in line for line in not_counted) == 2


def test_resistor_breaks_the_stack(run_folder, measure_tool):
    # a resistor on a joint carries current, so the stack splits into single fingers
    folder = run_folder(("cells.spice", "Cw0 m_1 VDD 1.1e-16", "X8 m_1 VDD VSS sky130_fd_pr__res_high_po_1p41 l=10"))
    result = measure_tool("margins", folder)
    assert result.returncode == 0, result.stderr
    assert "stack of 2 on vpb from m_1 to m_3" in result.stderr
    assert result.values("trim_least_v")[0] == pytest.approx(0.02 - 0.14, abs=1e-9)


@pytest.mark.parametrize("edits, message", [
    # unmappable name
    ([("margins_show.txt", "m.xdut.xtrim.x4.msky1", "m.xdut.xtrim.x9.msky1")], "matches 0 devices"),
    # names cut short enough to fit every trim device
    ([("margins_show.txt", "m.xdut.xtrim.x3.msky1", "m.xdut.xtrim.x"),
      ("margins_show.txt", "xdut.xtrim.x3:pshort_", "xdut.xtrim.x")], "matches 8 devices"),
    # one device under two columns
    ([("margins_show.txt", "m.xdut.xtrim.x4.msky1", "m.xdut.xtrim.x3.msky1"),
      ("margins_show.txt", "xdut.xtrim.x4:pshort_", "xdut.xtrim.x3:pshort_")], "listed twice"),
    # a MOS of the netlist that the table leaves out
    ([("cells.spice", STARTUP, STARTUP + "\nX2 n n VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1")],
     "lists 21 MOS, the netlist has 22, missing xdut.xstart.x2"),
    # missing and unreadable values
    ([("margins_show.txt", " 0.0507 ", " ")], "vdsat has 10 values for 11 devices"),
    ([("margins_show.txt", "0.0507", "nan")], "vdsat of m.xdut.xtrim.x5.msky1 is nan"),
    ([("margins_show.txt", "   -0.55 ", "  -0.55e ")], "vds of m.xdut.xdist.x2.msky1 is -0.55e"),
    # a line that is no part of the table
    ([("margins_show.txt", "     device m.xdut.xtrim.x2", "Error: no such vector\n     device m.xdut.xtrim.x2")],
     "outside a device table"),
    ([("margins_show.txt", "      model", "     models")], "has no model row"),
    # no counted device: the mirror's gate made a logic net
    ([("cells.spice", " pg", " PDB")], "no counted device in core"),
    # the blocks' netlist not read
    ([("run.sp", ".include cells.spice", "")], "does not include cells.spice"),
])
def test_bad_input_fails(run_folder, measure_tool, edits, message):
    result = measure_tool("margins", run_folder(*edits))
    assert result.returncode != 0
    assert message in result.stderr
    assert result.figures == []


@pytest.mark.parametrize("name", ["margins_show.txt", "cells.spice", "run.sp"])
def test_missing_file_fails(run_folder, measure_tool, name):
    folder = run_folder()
    (folder / name).unlink()
    result = measure_tool("margins", folder)
    assert result.returncode != 0
    assert "no such file" in result.stderr or "does not include" in result.stderr
    assert result.figures == []
