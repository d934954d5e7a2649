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
        lines = ["code vdd vout vx iout0 iout1 iout2 iout3"] + rows
        (deck.parent / "macro.dat").write_text("\n".join(lines) + "\n")
        noise = ["output in"] + [f"{k} 4.5e-12" for k in range(noise_rows)]
        (deck.parent / "macro_noise.dat").write_text("\n".join(noise) + "\n")
    return run_deck


def good_rows():
    return [f"{code} {vdd} {vout} 0.55 1e-5 1e-5 1e-5 1e-5" for code, vdd, vout in POINTS]


def test_points_cover_both_supplies_and_outputs():
    assert len(POINTS) == 9
    assert {vdd for _, vdd, _ in POINTS} == {1.62, 1.8, 1.98}
    assert (8, 1.98, 1.98) in POINTS and (8, 1.62, 0.4) in POINTS


def test_good_table_reads(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "run_deck", fake_run(good_rows()))
    table, noise = bench.run_macro(tmp_path, "header.spice", "cells.spice", 1.8, POINTS)
    assert len(table["code"]) == 9
    assert list(noise) == [4.5e-12] * 4


@pytest.mark.parametrize("change, message", [
    (lambda rows: rows[:-1], "8 rows"),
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
