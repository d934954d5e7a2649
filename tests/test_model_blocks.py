# ---------------------------------------------------------------
# test_model_blocks.py   parameter set from block-run tables
# ---------------------------------------------------------------
import shutil

import numpy as np
import pytest

from measure.table import MeasureError
from model import blocks, output

TABLES = ["core_loop.dat", "core_resistor.dat", "core_m1.dat", "trim.dat", "distribution.dat",
          "distribution_lambda.dat", "distribution_range.dat", "noise.dat"]


@pytest.fixture
def ideal(cases, tmp_path):
    folder = tmp_path / "ideal"
    shutil.copytree(cases / "model_ideal", folder)
    return folder


def test_parameters_of_the_ideal_corner(cases):
    # known answers of tests/cases/model_generate.py
    p = blocks.parameters(cases / "model_ideal", 1.8)
    assert p.current == pytest.approx(10e-6, rel=1e-4)
    assert p.detail["resistance_ohm"] == pytest.approx(50e3, rel=1e-6)
    assert p.detail["gm1_r"] == pytest.approx(12.5, rel=1e-3)
    assert p.detail["s_core"] == pytest.approx(0.002, rel=1e-3)
    assert p.detail["s_trim"] == pytest.approx(0.003, rel=1e-3)
    assert p.detail["s_distribution"] == pytest.approx(-0.001, rel=1e-3)
    assert p.s == pytest.approx(0.004, rel=1e-3)
    assert p.lam == pytest.approx(0.004, rel=1e-6)
    assert p.e_code == pytest.approx([0.001 * (code % 3 - 1) for code in range(16)], abs=1e-9)
    assert p.e_mirror == pytest.approx([0.002, -0.001, 0.0, 0.0005], abs=1e-9)
    assert p.e_range == pytest.approx([0.004, -0.003, 0.0, 0.001], abs=1e-9)
    assert blocks.model_noise(p, 0) == pytest.approx(np.sqrt(13.05) * 1e-12, rel=1e-6)


def test_output_of_the_ideal_corner(cases):
    p = blocks.parameters(cases / "model_ideal", 1.8)
    expected = 10e-6 * (1.0 + 0.001) * 1.002 * (1 - 0.004 * 0.5) * (1 + 0.004 * 0.18)
    assert output.output_current(p, 8, 0.4, 1.98, 0) == pytest.approx(expected, rel=1e-4)
    assert output.output_current(p, 8, 0.4, 1.98, 0, 1) == pytest.approx(expected * 2.004, rel=1e-4)
    assert output.output_current(p, 8, 0.4, 1.98, 1, 1) == pytest.approx(
        expected / 1.002 * 0.999 * 1.997, rel=1e-4)
    # code 8 carries e_code = +0.001, so about 10.01 uA; code 7 would give 9.7 uA
    code, currents = output.trimmed(p)
    assert code == 8
    assert np.mean(currents) == pytest.approx(10.01 * (1 + np.mean([0.002, -0.001, 0.0, 0.0005])), rel=1e-4)


def test_parameters_round_trip(cases, tmp_path):
    p = blocks.parameters(cases / "model_ideal", 1.8)
    p.write(tmp_path / "model_params.json")
    again = output.Parameters.read(tmp_path / "model_params.json")
    assert output.output_current(again, 3, 1.2, 1.62, 2) == output.output_current(p, 3, 1.2, 1.62, 2)


@pytest.mark.parametrize("name", TABLES)
def test_missing_table_fails(ideal, name):
    (ideal / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        blocks.parameters(ideal, 1.8)


@pytest.mark.parametrize("name", TABLES)
def test_garbled_table_fails(ideal, name):
    lines = (ideal / name).read_text().splitlines()
    fields = lines[1].split()
    fields[-1] = fields[-1] + "x"
    lines[1] = " ".join(fields)
    (ideal / name).write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        blocks.parameters(ideal, 1.8)


@pytest.mark.parametrize("name", ["trim.dat", "distribution.dat"])
def test_missing_code_fails(ideal, name):
    lines = (ideal / name).read_text().splitlines()
    kept = [line for line in lines if line.split()[:2] != ["1.8", "5"]]
    (ideal / name).write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasureError):
        blocks.parameters(ideal, 1.8)


@pytest.mark.parametrize("rows", [["0 1e-5 1e-5 1e-5 1e-5"] * 2, ["1 2e-5 2e-5 2e-5 2e-5"],
                                  ["0 1e-5 1e-5 1e-5 1e-5", "1 2e-5 2e-5 2e-5 0"]])
def test_bad_range_run_fails(ideal, rows):
    (ideal / "distribution_range.dat").write_text("\n".join(["range iout0 iout1 iout2 iout3"] + rows) + "\n")
    with pytest.raises(MeasureError):
        blocks.parameters(ideal, 1.8)


def test_supply_missing_fails(ideal):
    lines = (ideal / "core_loop.dat").read_text().splitlines()
    (ideal / "core_loop.dat").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasureError, match="1.98"):
        blocks.parameters(ideal, 1.8)


def test_dead_core_fails(ideal):
    lines = (ideal / "core_loop.dat").read_text().splitlines()
    fields = lines[2].split()
    fields[1] = "0.01"
    lines[2] = " ".join(fields)
    (ideal / "core_loop.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not running"):
        blocks.parameters(ideal, 1.8)


def test_explicit_temperature_goes_into_the_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", lambda deck: None)
    blocks.simulate(tmp_path, "probe", "probe deck", ".end\n", "header.spice", "cells.spice", 85)
    lines = (tmp_path / "probe.sp").read_text().splitlines()
    # after the header, whose own .temp it overrides
    assert lines.index(".temp 85") > lines.index(".include header.spice")
    blocks.simulate(tmp_path, "probe", "probe deck", ".end\n", "header.spice", "cells.spice", None)
    assert ".temp" not in (tmp_path / "probe.sp").read_text()
