# ---------------------------------------------------------------
# test_model_budget.py   error budget equations, known answers
# ---------------------------------------------------------------
import math

import pytest

from measure.table import MeasureError
from model import budget, output


def parameters(**change):
    values = dict(current=10e-6, vdd_c=1.8, e_code=[0.0] * 16, e_mirror=[0.0] * 4, e_range=[0.0] * 4,
                  lam=0.0, s=0.0)
    values.update(change)
    return output.Parameters(**values)


# threshold and resistor lines

def test_threshold_line_carries_the_loop_factor():
    # +15 mV on 0.5 V is +3%, times 1 / (1 - 1/12.5) = 1.0870
    assert budget.threshold_line(0.015, 0.5, 12.5) == pytest.approx(0.03 / 0.92, rel=1e-9)
    assert budget.threshold_line(-0.015, 0.5, 12.5) == pytest.approx(-0.03 / 0.92, rel=1e-9)


def test_resistor_line_at_res_low():
    # -15% of R gives +16.3% of I at gm1 R = 12.02, not +15%
    line = budget.resistor_line(-0.15, 12.02)
    assert line == pytest.approx(0.15 / (1 - 1 / 12.02), rel=1e-9)
    assert line == pytest.approx(0.1636, abs=5e-4)


def test_resistor_line_at_res_high_is_negative():
    assert budget.resistor_line(0.14, 12.0) == pytest.approx(-0.14 * 12 / 11, rel=1e-9)


def test_core_ratio_gain():
    assert budget.core_ratio_gain(12.0) == pytest.approx(1 / 11, rel=1e-12)


# Pelgrom

def test_pelgrom_sigma_of_an_output_device():
    # 3.36 mV um on 20 x 8 um
    assert budget.pelgrom_sigma(3.36, 20, 8) == pytest.approx(3.36 / math.sqrt(160), rel=1e-12)
    assert budget.pelgrom_sigma(3.36, 20, 8) == pytest.approx(0.2656, abs=1e-4)


def test_device_sizes_come_from_the_cells():
    assert budget.cell_device("bias_distribution", "xbottom0") == ("nfet_01v8", 20.0, 8.0)
    assert budget.cell_device("bias_core", "xpd") == ("pfet_01v8", 40.0, 2.0)
    assert budget.cell_device("bias_trim", "XMF1") == ("pfet_01v8", 9.53, 2.0)
    assert budget.cell_device("bias_trim", "XMFS_6") == ("pfet_01v8", 9.53, 2.0)
    with pytest.raises(MeasureError, match="no device"):
        budget.cell_device("bias_core", "xnokit")


def test_mismatch_of_the_outputs():
    spread = budget.mismatch(0.5, 12.0, {"core": 13.0, "trim": 13.0, "output": 10.0})
    output_sigma = 10.0 * 3.36e-3 / math.sqrt(160)
    assert spread.output == pytest.approx(output_sigma, rel=1e-9)
    assert spread.reference == pytest.approx(output_sigma, rel=1e-9)
    assert spread.pair == pytest.approx(math.sqrt(2) * output_sigma, rel=1e-9)
    assert spread.trimmed == pytest.approx(math.sqrt(0.75) * output_sigma, rel=1e-9)
    assert spread.core_m1 == pytest.approx(3.36e-3 / math.sqrt(160) / 0.5 * 12 / 11, rel=1e-9)
    assert spread.core_pair == pytest.approx(13.0 * math.sqrt(2) * 5.86e-3 / math.sqrt(80) / 11, rel=1e-9)
    assert spread.untrimmed == pytest.approx(
        math.sqrt(spread.core_m1 ** 2 + spread.core_pair ** 2 + spread.trim_dac ** 2 + 2 * output_sigma ** 2),
        rel=1e-9)


# sums

def test_root_sum_of_squares():
    assert budget.rss([0.03, -0.04]) == pytest.approx(0.05, rel=1e-12)


def test_worst_sum_adds_the_random_line_in_its_direction():
    assert budget.worst_sum([0.01, -0.03], 0.02) == pytest.approx(-0.04, rel=1e-12)
    assert budget.worst_sum([0.01, 0.03], 0.02) == pytest.approx(0.06, rel=1e-12)


# supply and channel-length modulation

@pytest.mark.parametrize("vdd_c, answer", [
    (1.62, +0.36e-3),           # trimmed at 1.62 V, used at 1.98 V
    (1.98, -0.36e-3),           # trimmed at 1.98 V, used at 1.62 V
    (1.80, +0.18e-3),           # a tie goes to the high end
])
def test_supply_line_sign(vdd_c, answer):
    assert budget.supply_line(1e-3, vdd_c) == pytest.approx(answer, rel=1e-9)


@pytest.mark.parametrize("vdd, answer", [
    (1.62, 0.72 * 2e-3),
    (1.98, 1.08 * 2e-3),
    (1.2, -0.5 * 2e-3),         # 0.4 V is farther from 0.9 V than 1.2 V
])
def test_compliance_line_sign(vdd, answer):
    assert budget.compliance_line(2e-3, vdd) == pytest.approx(answer, rel=1e-9)


def test_changes_as_the_benches_read_them():
    assert budget.supply_change(-1e-3) == pytest.approx(0.36e-3, rel=1e-9)
    assert budget.compliance_change(-2e-3, 1.62) == pytest.approx(0.72 * 2e-3, rel=1e-9)


# trim

def test_quantization_is_at_most_half_a_step():
    # 10.15 uA at code 8, 3% steps of 0.3045 uA: code 8 is kept, +1.5%
    code, residual, half_step = budget.quantization(parameters(current=10.15e-6))
    assert code == 8
    assert residual == pytest.approx(0.015, rel=1e-9)
    assert half_step == pytest.approx(0.3045 / 2 / 10, rel=1e-9)
    assert abs(residual) <= half_step


def test_quantization_below_the_target():
    # 9.1 uA: code 11 gives 9.1 x 1.09 = 9.919 uA, nearer than 10.192 uA at code 12
    code, residual, _ = budget.quantization(parameters(current=9.1e-6))
    assert code == 11
    assert residual == pytest.approx(-0.0081, rel=1e-9)


def test_untrimmed_output():
    assert budget.untrimmed(parameters(current=10.5e-6)) == pytest.approx(0.05, rel=1e-9)
    assert budget.untrimmed(parameters(current=10e-6, e_mirror=[-0.01] * 4)) == pytest.approx(-0.01, rel=1e-9)


# run folders

def test_corner_names_do_not_match_their_longer_neighbours(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "compliance,ss_cold temp=27.0,0.04,%,schematic\n"
        "compliance,ss_cold_rlow temp=27.0,0.11,%,schematic\n"
        "supply_change,ss_cold code=0 temp=27.0,0.012,%,schematic\n"
        "supply_change,ss_cold code=8 temp=27.0,0.013,%,schematic\n")
    figures = budget.values(tmp_path)
    assert budget.at_corner(figures, "compliance", "ss_cold") == [0.04]
    assert budget.at_corner(figures, "supply_change", "ss_cold", code=8) == [0.013]


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        budget.values(tmp_path)
