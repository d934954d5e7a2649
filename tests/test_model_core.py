# ---------------------------------------------------------------
# test_model_core.py   core current against ideal devices
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.table import MeasureError
from model import core

RESISTOR_V = np.linspace(0.2, 1.0, 161)


def test_exponential_device():
    # I = 10 uA exp((Vgs - 0.5) / 40 mV) against 50 kohm: I R = Vgs at 10 uA, gm R = 12.5
    vgs = np.linspace(0.3, 1.0, 351)
    current, voltage, ohms, gm1_r = core.core_current(
        vgs, 10e-6 * np.exp((vgs - 0.5) / 0.04), RESISTOR_V, RESISTOR_V / 50e3)
    assert current == pytest.approx(10e-6, rel=1e-4)
    assert voltage == pytest.approx(0.5, abs=1e-5)
    assert ohms == pytest.approx(50e3, rel=1e-6)
    assert gm1_r == pytest.approx(12.5, rel=1e-3)
    assert core.loop_factor(gm1_r) == pytest.approx(1 / (1 - 1 / 12.5), rel=1e-3)


def test_square_law_device():
    # I = K/2 (Vgs - 0.4)^2 with K = 2 mA/V2: I R = 0.4 + sqrt(2 I / K) at 10 uA and 50 kohm
    vgs = np.linspace(0.41, 1.0, 296)
    current, voltage, _, gm1_r = core.core_current(
        vgs, 1e-3 * (vgs - 0.4) ** 2, RESISTOR_V, RESISTOR_V / 50e3)
    assert current == pytest.approx(10e-6, rel=1e-4)
    assert voltage == pytest.approx(0.5, abs=1e-5)
    assert gm1_r == pytest.approx(10.0, rel=1e-3)


def test_larger_resistor_gives_less_current():
    vgs = np.linspace(0.3, 1.0, 351)
    drain = 10e-6 * np.exp((vgs - 0.5) / 0.04)
    small, *_ = core.core_current(vgs, drain, RESISTOR_V, RESISTOR_V / 50e3)
    large, *_ = core.core_current(vgs, drain, RESISTOR_V, RESISTOR_V / 55e3)
    # dI/I = -(dR/R) times the loop factor
    assert large / small - 1 == pytest.approx(-0.1 / 1.1 * 1.087, rel=0.05)


@pytest.mark.parametrize("vgs, drain, message", [
    ([0.5, 0.6, 0.7], [1e-6, -1e-6, 1e-5], "not positive"),
    ([0.5, 0.6, 0.7], [1e-5, 1e-6, 1e-4], "must rise"),
])
def test_bad_transfer_fails(vgs, drain, message):
    with pytest.raises(MeasureError, match=message):
        core.core_current(np.array(vgs), np.array(drain), RESISTOR_V, RESISTOR_V / 50e3)


def test_no_crossing_fails():
    # M1 needs 0.9 V for 10 uA and the resistor chain ends at 0.6 V
    vgs = np.linspace(0.7, 1.0, 31)
    with pytest.raises(MeasureError):
        core.core_current(vgs, 10e-6 * np.exp((vgs - 0.9) / 0.04), RESISTOR_V[:81], RESISTOR_V[:81] / 50e3)
