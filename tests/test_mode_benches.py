# ---------------------------------------------------------------
# test_mode_benches.py   mode-change decks and their configuration
# ---------------------------------------------------------------
import re
import tomllib

import pytest

from conftest import ROOT
from test_benches import LEAVES, includes

CONFIG = tomllib.loads((ROOT / "benches" / "modes.toml").read_text())
DECKS = [bench["deck"] for bench in CONFIG["bench"]]


@pytest.mark.parametrize("deck", DECKS)
def test_deck_includes_every_leaf_the_top_and_its_drive(deck):
    found = includes((ROOT / deck).read_text())
    for cell in LEAVES + ["dapple_bias"]:
        assert f"cells/{cell}.sp" in found
    assert "benches/fixture.sp" in found and "benches/mode_drive.sp" in found


@pytest.mark.parametrize("deck", DECKS)
def test_deck_runs_one_thread_with_gear(deck):
    text = (ROOT / deck).read_text()
    assert "set num_threads=1" in text
    assert re.search(r"^\.options method=gear$", text, re.MULTILINE)
    assert "@" not in text


@pytest.mark.parametrize("deck", DECKS)
def test_deck_takes_every_condition_of_its_rows(deck):
    bench = next(bench["name"] for bench in CONFIG["bench"] if bench["deck"] == deck)
    text = (ROOT / deck).read_text()
    circuit = text[:text.index(".control")]
    for row in CONFIG["spec"]:
        if row["figure"].startswith(bench + "."):
            for key in row.get("at", {}):
                if key != "temp":
                    assert "{" + key in circuit, f"{row['name']} moves {key}, which {deck} never reads"
