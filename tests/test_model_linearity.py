# ---------------------------------------------------------------
# test_model_linearity.py   DNL, INL and monotonicity, known lines
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.table import MeasureError
from model import linearity

CODES = np.arange(16)
UNIT = 10e-6


def test_nominal_line_is_ideal():
    currents = UNIT * (0.76 + 0.03 * CODES)
    assert linearity.lsb(UNIT) == pytest.approx(0.3e-6)
    assert np.allclose(linearity.dnl(currents, UNIT), 0, atol=1e-12)
    assert np.allclose(linearity.inl(currents, UNIT), 0, atol=1e-12)
    assert np.allclose(linearity.inl_endpoint(currents, UNIT), 0, atol=1e-12)
    assert linearity.monotonic(currents)


def test_steps_ten_percent_large():
    # 3.3 % steps: DNL 0.1 at every step, INL 0.1 code, no endpoint INL
    currents = UNIT * (0.76 + 0.033 * CODES)
    assert np.allclose(linearity.steps(currents), 0.33e-6)
    assert np.allclose(linearity.dnl(currents, UNIT), 0.1)
    assert np.allclose(linearity.inl(currents, UNIT), 0.1 * CODES)
    assert np.allclose(linearity.inl_endpoint(currents, UNIT), 0, atol=1e-12)


def test_half_step_bump_at_code_7():
    currents = UNIT * (0.76 + 0.03 * CODES)
    currents[7] += 0.5 * 0.3e-6
    dnl = linearity.dnl(currents, UNIT)
    assert dnl[6] == pytest.approx(0.5)
    assert dnl[7] == pytest.approx(-0.5)
    assert np.allclose(np.delete(dnl, [6, 7]), 0, atol=1e-12)
    assert linearity.inl(currents, UNIT)[7] == pytest.approx(0.5)
    assert linearity.inl_endpoint(currents, UNIT)[7] == pytest.approx(0.5)


def test_dnl_sums_to_inl():
    rng = np.random.default_rng(3)
    currents = UNIT * (0.76 + 0.03 * CODES + rng.normal(0, 0.002, 16))
    inl = linearity.inl(currents, UNIT)
    assert np.allclose(np.cumsum(linearity.dnl(currents, UNIT)), inl[1:] - inl[0])


def test_flat_step_is_not_monotonic():
    # the MSB leg one whole step short: code 8 equals code 7
    currents = UNIT * (0.76 + 0.03 * CODES)
    currents[8:] -= 0.3e-6
    assert linearity.dnl(currents, UNIT)[7] == pytest.approx(-1.0)
    assert not linearity.monotonic(currents)


def test_wrong_length_fails():
    with pytest.raises(MeasureError):
        linearity.dnl(np.ones(15), UNIT)
