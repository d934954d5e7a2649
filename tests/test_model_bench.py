# ---------------------------------------------------------------
# test_model_bench.py   macro table checks of the model bench
# ---------------------------------------------------------------
import pytest

from benches import model as bench
from measure.table import MeasureError
from model import blocks

POINTS = bench.agreement_points(1.8, [8])


def fake_run(rows, noise_rows=4):
    def run_deck(deck):
        lines = ["code vdd vout range vx iout0 iout1 iout2 iout3"] + rows
        (deck.parent / "macro.dat").write_text("\n".join(lines) + "\n")
        noise = ["output in"] + [f"{k} 4.5e-12" for k in range(noise_rows)]
        (deck.parent / "macro_noise.dat").write_text("\n".join(noise) + "\n")
    return run_deck


def good_rows():
    return [f"{code} {vdd} {vout} {range_pin} 0.55 1e-5 1e-5 1e-5 1e-5" for code, vdd, vout, range_pin in POINTS]


def test_points_cover_both_supplies_outputs_and_ranges():
    assert len(POINTS) == 11
    assert {vdd for _, vdd, _, _ in POINTS} == {1.62, 1.8, 1.98}
    assert (8, 1.98, 1.98, 0) in POINTS and (8, 1.62, 0.4, 0) in POINTS
    assert [point for point in POINTS if point[3] == 1] == [(8, 1.8, 0.9, 1), (8, 1.8, 1.8, 1)]


def test_points_of_two_codes_at_a_low_corner():
    points = bench.agreement_points(1.62, [8, 11])
    assert len(points) == 16
    assert {vdd for _, vdd, _, _ in points} == {1.62, 1.98}
    assert [point for point in points if point[3] == 1] == [(8, 1.62, 0.9, 1), (8, 1.62, 1.62, 1),
                                                            (11, 1.62, 0.9, 1), (11, 1.62, 1.62, 1)]


def test_good_table_reads(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", fake_run(good_rows()))
    table, noise = bench.run_macro(tmp_path, "header.spice", "cells.spice", 1.8, POINTS)
    assert len(table["code"]) == 11
    assert list(table["range"]) == [0] * 9 + [1] * 2
    assert list(noise) == [4.5e-12] * 4


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "10 rows"),
    (lambda rows: rows[:-2] + [rows[-1], rows[-2]], "not the point"),
    (lambda rows: rows[:-1] + [rows[-1].replace(" 1 0.55", " 0 0.55")], "not the point"),
    (lambda rows: rows[:3] + [rows[3].replace("1e-5", "1e-5x", 1)] + rows[4:], "non-numeric"),
    (lambda rows: rows[:3] + [rows[3].replace("0.55", "0.02")] + rows[4:], "not running"),
])
def test_bad_macro_table_fails(tmp_path, monkeypatch, change, message):
    monkeypatch.setattr(blocks, "run_deck", fake_run(change(good_rows())))
    with pytest.raises(MeasureError, match=message):
        bench.run_macro(tmp_path, "header.spice", "cells.spice", 1.8, POINTS)


def test_missing_noise_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", fake_run(good_rows(), noise_rows=3))
    with pytest.raises(MeasureError, match="3 rows"):
        bench.run_macro(tmp_path, "header.spice", "cells.spice", 1.8, POINTS)
