# ---------------------------------------------------------------
# test_model_output.py   output equation, trim and noise shares
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.table import MeasureError
from model import noise, output, trim


def parameters(**change):
    values = dict(current=10e-6, vdd_c=1.8, e_code=[0.0] * 16, e_mirror=[0.0] * 4, e_range=[0.0] * 4,
                  lam=0.0, s=0.0)
    values.update(change)
    return output.Parameters(**values)


def test_code_transfer():
    assert trim.nominal_ratio(0) == pytest.approx(0.76)
    assert trim.nominal_ratio(8) == pytest.approx(1.0)
    assert trim.nominal_ratio(15) == pytest.approx(1.21)
    e_code = np.zeros(16)
    e_code[5] = 0.004
    assert trim.code_ratio(5, e_code) == pytest.approx(0.914)


def test_step_errors_in_code_order():
    codes = list(range(15, -1, -1))
    itrim = [10e-6 * (0.76 + 0.03 * code) * (1.01 if code == 3 else 1.0) for code in codes]
    errors = trim.step_errors(codes, itrim, [10e-6] * 16)
    assert errors[3] == pytest.approx(0.01 * 0.85)
    assert np.delete(errors, 3) == pytest.approx(np.zeros(15), abs=1e-12)


def test_step_errors_need_every_code():
    with pytest.raises(MeasureError, match="each exactly once"):
        trim.step_errors(range(15), [1e-5] * 15, [1e-5] * 15)


@pytest.mark.parametrize("mean, code", [
    ([7.6 + 0.3 * code for code in range(16)], 8),          # 10.0 exactly
    ([7.75 + 0.3 * code for code in range(16)], 7),         # 9.85 and 10.15 tie, lower code wins
    ([7.8 + 0.3 * code for code in range(16)], 7),          # 9.9 against 10.2
    ([12.0 + 0.3 * code for code in range(16)], 0),         # out of reach, nearest end
])
def test_search(mean, code):
    assert trim.search(mean) == code


def test_output_equation_terms():
    p = parameters(current=9e-6, e_code=[0.0] * 8 + [0.01] + [0.0] * 7, e_mirror=[0.0, 0.02, 0.0, 0.0],
                   lam=0.01, s=0.05)
    assert output.output_current(p, 8, 0.9, 1.8, 0) == pytest.approx(9e-6 * 1.01)
    assert output.output_current(p, 8, 0.9, 1.8, 1) == pytest.approx(9e-6 * 1.01 * 1.02)
    # a higher output voltage and supply raise the current for positive lambda and s
    assert output.output_current(p, 8, 1.9, 1.8, 0) == pytest.approx(9e-6 * 1.01 * 1.01)
    assert output.output_current(p, 8, 0.4, 1.8, 0) == pytest.approx(9e-6 * 1.01 * 0.995)
    assert output.output_current(p, 8, 0.9, 1.98, 0) == pytest.approx(9e-6 * 1.01 * 1.009)
    assert output.output_current(p, 0, 0.9, 1.62, 0) == pytest.approx(9e-6 * 0.76 * 0.991)


def test_range_factor():
    p = parameters(current=9e-6, e_mirror=[0.0, 0.02, 0.0, 0.0], e_range=[0.0, -0.03, 0.01, 0.0], lam=0.01, s=0.05)
    # output 1 high: 9 uA x 1.02 x (2 - 0.03) = 18.0846 uA
    assert output.output_current(p, 8, 0.9, 1.8, 1, 1) == pytest.approx(18.0846e-6, rel=1e-9)
    assert output.output_current(p, 8, 0.9, 1.8, 1, 0) == pytest.approx(9.18e-6, rel=1e-9)
    # output 2 high at code 0, 1.4 V and 1.62 V: 9 x 0.76 x 2.01 x 1.005 x 0.991 uA
    assert output.output_current(p, 0, 1.4, 1.62, 2, 1) == pytest.approx(13.69279e-6, rel=1e-6)
    assert output.output_current(p, 0, 1.4, 1.62, 2, 0) == pytest.approx(6.81233e-6, rel=1e-6)


@pytest.mark.parametrize("range_pin", [2, -1, 0.5])
def test_range_pin_is_a_bit(range_pin):
    with pytest.raises(MeasureError, match="RANGE"):
        output.output_current(parameters(), 8, 0.9, 1.8, 0, range_pin)


def test_range_errors():
    low = [10e-6, 10e-6, 9e-6, 11e-6]
    high = [20e-6, 20.3e-6, 17.91e-6, 22e-6]
    assert output.range_errors(low, high) == pytest.approx([0.0, 0.03, -0.01, 0.0], abs=1e-12)


@pytest.mark.parametrize("low, high", [
    ([10e-6] * 3, [20e-6] * 3),
    ([10e-6] * 4, [20e-6] * 3),
    ([10e-6] * 4, [20e-6, 20e-6, float("nan"), 20e-6]),
    ([10e-6, 0.0, 10e-6, 10e-6], [20e-6] * 4),
])
def test_range_errors_need_good_currents(low, high):
    with pytest.raises(MeasureError):
        output.range_errors(low, high)


def test_trimmed_search():
    # 13 uA untrimmed: 0.76 + 0.03 code nearest 10/13 is code 0 (9.88 uA)
    code, currents = output.trimmed(parameters(current=13e-6))
    assert code == 0
    assert currents == pytest.approx([9.88] * 4)
    # 9.3 uA: code 11 gives 10.137 uA, nearer than code 10 at 9.858 uA
    code, currents = output.trimmed(parameters(current=9.3e-6))
    assert code == 11
    assert currents == pytest.approx([9.3 * 1.09] * 4)


def test_channel_length_modulation():
    vout = np.linspace(0.4, 1.8, 141)
    assert output.channel_length_modulation(vout, 1e-5 * (1 + 0.004 * (vout - 0.9))) == pytest.approx(0.004)
    assert output.channel_length_modulation(vout, 1e-5 * (1 - 0.004 * (vout - 0.9))) == pytest.approx(-0.004)


def test_channel_length_modulation_needs_the_range():
    vout = np.linspace(0.9, 1.8, 91)
    with pytest.raises(MeasureError, match="0.4 V"):
        output.channel_length_modulation(vout, 1e-5 * np.ones_like(vout))


@pytest.mark.parametrize("vdd_c", [1.62, 1.8, 1.98])
def test_supply_coefficient(vdd_c):
    supplies = np.array(sorted({1.62, vdd_c, 1.98}))
    assert output.supply_coefficient(supplies, 2.0 * (1 + 0.03 * (supplies - vdd_c)), vdd_c) == pytest.approx(0.03)
    assert output.supply_coefficient(supplies, 2.0 * (1 - 0.03 * (supplies - vdd_c)), vdd_c) == pytest.approx(-0.03)


def test_supply_coefficient_needs_the_corner():
    with pytest.raises(MeasureError, match="corner"):
        output.supply_coefficient([1.62, 1.98], [1.0, 1.01], 1.8)


def test_noise_shares():
    parts = {"core_vpb": 1e-8, "core_vpc": 5e-7, "trim_own": 2e-12, "trim_gm_vpb": 1e-4, "trim_gm_vpc": 0.0,
             "distribution_own": [3e-12] * 4, "distribution_gain": [0.9] * 4}
    shares = noise.shares(parts, 2)
    assert shares["distribution"] == pytest.approx(3e-12)
    assert shares["trim"] == pytest.approx(1.8e-12)
    assert shares["core"] == pytest.approx(0.9e-12)
    assert noise.output_noise(parts, 2) == pytest.approx(np.sqrt(9 + 0.81 * 5) * 1e-12)
