# ---------------------------------------------------------------
# test_loop_gain.py   loop break and margin arithmetic
# ---------------------------------------------------------------
import numpy as np
import pytest

from measure.loop_gain import break_gate, margins, tian
from measure.table import MeasureError

FREQUENCY = np.logspace(1, 9, 161)


def injections(gain, output_resistance, load):
    """Driver v = -gain v(load) behind output_resistance into load, broken
    by a series source (load minus driver) and a current into the driver."""
    load_run1 = 1 / (1 + gain + output_resistance / load)
    driver_run1 = load_run1 - 1
    node_run2 = 1 / (1 / load + (1 + gain) / output_resistance)
    probe_current_run2 = -node_run2 / load
    return driver_run1, load_run1, probe_current_run2


def two_poles(gain, pole1, pole2):
    s = 2j * np.pi * FREQUENCY
    return gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


# Tian combination

def test_tian_matches_an_rc_loaded_driver():
    load = 10e3 / (1 + 2j * np.pi * FREQUENCY * 10e3 * 10e-12)
    exact = 1000 * load / (1e3 + load)
    measured = tian(*injections(1000, 1e3, load))
    assert np.allclose(measured, exact, rtol=1e-9)


def test_tian_is_not_fooled_by_a_low_load_impedance():
    # a load of the driver's own impedance halves the voltage ratio alone
    load = np.full(FREQUENCY.shape, 1e3, dtype=complex)
    measured = tian(*injections(100, 1e3, load))
    assert np.allclose(measured, 50, rtol=1e-9)
    driver, load_side, _ = injections(100, 1e3, load)
    assert not np.allclose(-driver / load_side, 50, rtol=0.1)


# margins

def test_phase_margin_of_two_poles():
    gain = two_poles(1000, 1e4, 2e7)
    f = np.logspace(6, 8, 200001)
    magnitude = 1000 / np.sqrt((1 + (f / 1e4) ** 2) * (1 + (f / 2e7) ** 2))
    unity = f[np.argmin(np.abs(magnitude - 1))]
    expected = 180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 2e7))
    phase_margin, unity_hz, gain_margin = margins(FREQUENCY, gain)
    assert phase_margin == pytest.approx(expected, abs=0.5)
    assert unity_hz == pytest.approx(unity, rel=0.02)
    assert gain_margin is None


def test_a_closer_second_pole_gives_less_margin():
    wide, _, _ = margins(FREQUENCY, two_poles(1000, 1e4, 1e8))
    close, _, _ = margins(FREQUENCY, two_poles(1000, 1e4, 5e6))
    assert close < wide - 20


def test_gain_margin_of_three_poles():
    s = 2j * np.pi * FREQUENCY
    pole = 2 * np.pi * 1e6
    gain = 20 / (1 + s / pole) ** 3
    # -180 degrees at sqrt(3) times the pole, where |T| = 20/8
    _, _, gain_margin = margins(FREQUENCY, gain)
    assert gain_margin == pytest.approx(-20 * np.log10(20 / 8), abs=0.2)


def test_one_right_half_plane_pole_is_accepted():
    s = 2j * np.pi * FREQUENCY
    gain = 1e4 / (s / (2 * np.pi * 300) - 1) / (1 + s / (2 * np.pi * 1e8))
    phase_margin, unity_hz, _ = margins(FREQUENCY, gain)
    assert unity_hz == pytest.approx(3e6, rel=0.05)
    assert phase_margin == pytest.approx(90 - np.degrees(np.arctan(0.03)), abs=1)


def test_a_latch_is_refused():
    s = 2j * np.pi * FREQUENCY
    gain = -1e4 / (1 + s / (2 * np.pi * 300))
    with pytest.raises(MeasureError, match="positive feedback"):
        margins(FREQUENCY, gain)


@pytest.mark.parametrize("change", ["nan", "reversed", "below unity", "never crosses", "short"])
def test_a_garbled_sweep_fails(change):
    frequency, gain = FREQUENCY.copy(), two_poles(1000, 1e4, 2e7)
    if change == "nan":
        gain[40] = np.nan
    elif change == "reversed":
        frequency = frequency[::-1]
    elif change == "below unity":
        gain = gain / 1e4
    elif change == "never crosses":
        frequency, gain = frequency[:40], gain[:40]
    else:
        frequency, gain = frequency[:1], gain[:1]
    with pytest.raises(MeasureError):
        margins(frequency, gain)


# loop break in a netlist

NETLIST = """* cells
.subckt other A Y X VSS
xm9 A Y X VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
.subckt bias_core VDD VSS Y X
xm1 Y X VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=2
xm2 D Y X VSS sky130_fd_pr__nfet_01v8_lvt
+ w=20 l=1
xr1 Y X VSS sky130_fd_pr__res_high_po w=1 l=1
.ends bias_core
"""


def test_break_moves_only_the_named_gate():
    text, moved = break_gate(NETLIST, "bias_core", "Y", "X", "YP")
    assert moved == 1
    assert "xm2 D YP X VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1" in text
    assert "xm9 A Y X VSS" in text
    assert "xr1 Y X VSS" in text
    assert "vYP YP Y dc 0 ac {vac_YP}" in text
    assert "iYP 0 Y dc 0 ac {iac_YP}" in text
    assert text.index("vYP") < text.index(".ends bias_core")
    assert text.index("vYP") > text.index(".subckt bias_core")


@pytest.mark.parametrize("cell, gate, channel", [("missing", "Y", "X"), ("bias_core", "Y", "VSS"), ("bias_core", "D", "X")])
def test_break_without_its_device_fails(cell, gate, channel):
    with pytest.raises(MeasureError):
        break_gate(NETLIST, cell, gate, channel, "P")


def test_a_second_definition_fails():
    with pytest.raises(MeasureError, match="2 definitions"):
        break_gate(NETLIST + NETLIST, "bias_core", "Y", "X", "YP")


# loop break in schematic-like and extracted-like core netlists

def gates(text, cell="bias_core"):
    """Device name to its (drain, gate, source) in cell."""
    inside, found = False, {}
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == [".subckt"]:
            inside = fields[1] == cell
        elif fields[:1] and fields[0].startswith(".ends"):
            inside = False
        elif inside and fields and fields[0][0] in "xX":
            found[fields[0]] = tuple(fields[1:4])
    return found


def both_loops(text):
    text, main = break_gate(text, "bias_core", "Y", "X", "YP")
    text, follower = break_gate(text, "bias_core", "D", "VPB", "DP")
    return text, main, follower


def test_schematic_break_counts_fingers_of_one_line(cases):
    text, main, follower = both_loops((cases / "loop_break_schematic.spice").read_text())
    assert (main, follower) == (2, 1)
    devices = gates(text)
    assert devices["xm2"] == ("D", "YP", "X")
    assert devices["xmf"] == ("VDD", "DP", "VPB")
    assert devices["xm1"] == ("Y", "X", "VSS")
    assert devices["xms"] == ("VPC", "X", "VSS")
    assert gates(text, "bias_trim")["xguard"] == ("ITRIM", "Y", "X")


def test_extracted_break_moves_every_finger(cases):
    text, main, follower = both_loops((cases / "loop_break_extracted.spice").read_text())
    assert (main, follower) == (2, 1)
    devices = gates(text)
    assert devices["X2"] == ("D", "YP", "X")
    assert devices["X3"] == ("X", "YP", "D")
    assert devices["X7"] == ("VPB", "DP", "VDD")
    assert devices["X0"] == ("Y", "X", "VSS")
    assert devices["X1"] == ("VSS", "X", "Y")
    assert "C0 Y X 0.84f" in text and "X10 Y VSS sky130_fd_pr__cap_mim_m3_1" in text
    assert "\n+" not in text


def test_source_order_does_not_change_the_count(cases):
    text = (cases / "loop_break_extracted.spice").read_text()
    swapped = text.replace("X2 D Y X VSUBS", "X2 X Y D VSUBS")
    assert swapped != text
    assert break_gate(swapped, "bias_core", "Y", "X", "YP")[1] == 2


@pytest.mark.parametrize("old, new", [
    (None, None),
    ("X3 X Y D VSUBS sky130_fd_pr__nfet_01v8_lvt", "X3 X Y D VSUBS nfet_lvt_local"),
])
def test_a_finger_that_cannot_be_moved_fails(cases, old, new):
    if old is None:
        text = (cases / "loop_break_stuck.spice").read_text()
    else:
        text = (cases / "loop_break_extracted.spice").read_text()
        assert old in text
        text = text.replace(old, new)
    with pytest.raises(MeasureError, match="X3 in bias_core still has its gate on Y"):
        break_gate(text, "bias_core", "Y", "X", "YP")


def test_an_unreadable_finger_count_fails(cases):
    text = (cases / "loop_break_schematic.spice").read_text().replace("w=20  l=1  nf=2", "w=20  l=1  nf=two")
    with pytest.raises(MeasureError, match="nf=two"):
        break_gate(text, "bias_core", "Y", "X", "YP")


def test_a_sub_cell_on_both_break_nets_fails(cases):
    text = (cases / "loop_break_extracted.spice").read_text()
    text = text.replace("X3 X Y D VSUBS sky130_fd_pr__nfet_01v8_lvt", "X3 VSUBS X D Y m2_half")
    with pytest.raises(MeasureError, match="X3 in bias_core is an instance of m2_half on both Y and X"):
        break_gate(text, "bias_core", "Y", "X", "YP")


def test_a_probe_name_in_use_fails(cases):
    text = (cases / "loop_break_extracted.spice").read_text().replace("a_300_12#", "YP")
    with pytest.raises(MeasureError, match="already on net YP"):
        break_gate(text, "bias_core", "Y", "X", "YP")
