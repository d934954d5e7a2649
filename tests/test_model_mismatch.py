# ---------------------------------------------------------------
# test_model_mismatch.py   Pelgrom sigmas and their propagation
# ---------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from measure.table import MeasureError
from model import mismatch, output

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
LEGS = mismatch.LEGS
SHARES = {"fixed": 0.76, "bit0": 0.03, "bit1": 0.06, "bit2": 0.12, "bit3": 0.24}


def sensitivities(gain=12.0, distribution=10.0):
    return {"unit": gain, "gate": {leg: gain for leg in LEGS}, "shares": dict(SHARES),
            "distribution": distribution}


def zero(**shift):
    names = ["m1", "py", "pd", "ref"] + list(LEGS) + [f"out{k}" for k in range(output.OUTPUTS)]
    return {name: np.array([shift.get(name, 0.0)]) for name in names}


def parameters():
    return output.Parameters(current=10e-6, vdd_c=1.8, e_code=[0.0] * 16, e_mirror=[0.0] * 4, e_range=[0.0] * 4,
                             lam=0.0, s=0.0, detail={"vgs1_v": 0.5, "gm1_r": 12.5})


# ----------------------------------------------------------------------------
# Pelgrom sigmas
# ----------------------------------------------------------------------------

def test_kit_constants():
    assert mismatch.vth_sigma(NFET, 1, 1) == pytest.approx(3.36e-3)
    assert mismatch.vth_sigma(NFET, 20, 8) == pytest.approx(3.36e-3 / math.sqrt(160))
    assert mismatch.vth_sigma(PFET, 40, 2) == pytest.approx(0.6552e-3, rel=1e-4)
    assert mismatch.vth_sigma("sky130_fd_pr__nfet_01v8_lvt", 4, 1) == pytest.approx(2.73e-3)


def test_stack_counts_its_whole_area():
    # eight 9.385 x 2 um devices in series: sigma of one over sqrt(8)
    stack = [(PFET, 9.385, 2.0)] * 8
    assert mismatch.stack_sigma(stack) == pytest.approx(mismatch.vth_sigma(PFET, 9.385, 2) / math.sqrt(8))


def test_fixed_leg_weights_its_branches_by_current():
    # three single units and a six-unit stack in parallel: shares 6/19 each and 1/19
    unit = (PFET, 9.53, 2.0)
    sigma = mismatch.vth_sigma(PFET, 9.53, 2.0)
    leg = mismatch.branches_sigma([[unit]] * 3 + [[unit] * 6])
    assert leg == pytest.approx(sigma * math.sqrt(3 * (6 / 19) ** 2 + (1 / 19) ** 2 / 6))
    assert mismatch.branches_sigma([[unit] * 8]) == pytest.approx(mismatch.stack_sigma([unit] * 8))


def test_fixed_leg_sigma_agrees_with_the_budget(cases):
    from model import budget
    sigmas = mismatch.device_sigmas(cases.parent.parent / "cells")
    assert sigmas["fixed"] == pytest.approx(budget.fixed_leg_sigma(), rel=1e-12)


def test_unknown_or_mixed_devices_fail():
    with pytest.raises(MeasureError):
        mismatch.vth_sigma("nokit_nfet", 1, 1)
    with pytest.raises(MeasureError):
        mismatch.stack_sigma([(NFET, 1, 1), (PFET, 1, 1)])


def test_netlist_sizes(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(".subckt pair A B VSS\n"
                    "xa  A  G  VSS  VSS  sky130_fd_pr__nfet_01v8  w=20  l=8  nf=2  ad=5.8  as=5.8  $ w=1 l=1 in a comment\n"
                    "XB  B  G  VSS  VSS  sky130_fd_pr__nfet_01v8  W=10  L=4\n"
                    "xr  A  B  VSS       sky130_fd_pr__res_high_po  w=0.35  l=49.2\n"
                    ".ends\n")
    assert mismatch.devices(path) == {"xa": (NFET, 20.0, 8.0), "xb": (NFET, 10.0, 4.0)}


def test_cells_have_every_group(cases):
    sigmas = mismatch.device_sigmas(cases.parent.parent / "cells")
    assert set(sigmas) == {"m1", "py", "pd", "ref"} | set(LEGS) | {f"out{k}" for k in range(4)}
    assert sigmas["out0"] == pytest.approx(3.36e-3 / math.sqrt(160))


# ----------------------------------------------------------------------------
# Propagation
# ----------------------------------------------------------------------------

def exact_core(u_m1, ratio):
    # I R = Vgs1((1 + ratio) I) - u_m1 with Vgs1(I) = 0.5 + 40 mV ln(I / 10 uA), 50 kohm: gm1 R = 12.5
    def balance(current):
        return current * 50e3 - (0.5 + 0.04 * math.log((1 + ratio) * current / 10e-6) - u_m1)
    return brentq(balance, 1e-6, 100e-6, xtol=1e-18) / 10e-6 - 1


def test_core_threshold_through_the_loop():
    u = zero(m1=1e-3)
    linear = mismatch.core_error(u, 0.5, 12.5, 12.0)[0]
    assert linear == pytest.approx(-(1e-3 / 0.5) / (1 - 1 / 12.5))
    assert linear == pytest.approx(exact_core(1e-3, 0.0), rel=2e-3)


def test_core_pfet_pair_through_the_loop():
    u = zero(py=0.5e-3)
    linear = mismatch.core_error(u, 0.5, 12.5, 12.0)[0]
    assert linear == pytest.approx(exact_core(0.0, 12.0 * 0.5e-3), rel=5e-3)


def test_trim_follows_the_core():
    # no leg of its own and the unit leg matched: every code moves with the core
    legs = mismatch.leg_errors(zero(), np.array([0.01]), sensitivities())
    for code in (0, 5, 15):
        assert mismatch.trim_error(code, legs, SHARES)[0] == pytest.approx(0.01)


def test_unit_leg_moves_the_gate_line():
    # the unit leg 1 mV strong: VPB rises by 1 mV and every leg loses gm/I x 1 mV
    legs = mismatch.leg_errors(zero(pd=1e-3), np.array([0.0]), sensitivities())
    assert all(legs[leg][0] == pytest.approx(-0.012) for leg in LEGS)


def test_one_leg_weighted_by_its_share():
    legs = mismatch.leg_errors(zero(bit3=1e-3), np.array([0.0]), sensitivities())
    assert mismatch.trim_error(7, legs, SHARES)[0] == 0
    assert mismatch.trim_error(8, legs, SHARES)[0] == pytest.approx(0.012 * 0.24 / 1.0)
    assert mismatch.trim_error(15, legs, SHARES)[0] == pytest.approx(0.012 * 0.24 / 1.21)


def test_pair_sigma_is_root_two_gm_over_i_sigma():
    sigmas = {name: 1e-3 for name in zero()}
    sigmas["out0"] = sigmas["out3"] = 0.3e-3
    u = mismatch.draw(sigmas, 20000, seed=5)
    sample = mismatch.currents(parameters(), sensitivities(distribution=10.0), u)
    assert np.std(mismatch.pair_pct(sample), ddof=1) == pytest.approx(100 * math.sqrt(2) * 10.0 * 0.3e-3, rel=0.03)


def test_draw_is_repeatable():
    sigmas = {"a": 1e-3, "b": 2e-3}
    first, second = mismatch.draw(sigmas, 10, seed=1), mismatch.draw(sigmas, 10, seed=1)
    assert all(np.array_equal(first[name], second[name]) for name in sigmas)


def test_sample_search_picks_its_own_code():
    # a core 5 % low moves the nearest code from 8 to 10
    u = zero(m1=0.0)
    sample = mismatch.currents(parameters(), sensitivities(), u)
    assert mismatch.trimmed(sample)[0][0] == 8
    codes, currents = mismatch.trimmed(sample * 0.95)
    assert codes[0] == 10
    assert currents[0] == pytest.approx(np.full(4, 9.5 * 1.06), rel=1e-9)
