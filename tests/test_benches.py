# ---------------------------------------------------------------
# test_benches.py   bench decks against an extracted macro
# ---------------------------------------------------------------
import re
import tomllib

import pytest

from conftest import ROOT
from measure.loop_gain import join_lines

LEAVES = ["bias_core", "bias_startup", "bias_trim", "bias_distribution"]
CONFIG = tomllib.loads((ROOT / "signoff" / "dapple_bias.toml").read_text())
DECKS = [bench["deck"] for bench in CONFIG["bench"] if "deck" in bench]
TOP_PORTS = {"vss": "0"}


def includes(text):
    return [line.split()[1] for line in text.splitlines() if line.lower().startswith(".include")]


def instances(lines):
    """Instance name to (cell, nets) of the x lines among lines."""
    found = {}
    for line in lines:
        fields = re.sub(r"\s[$;].*", "", line).split()
        if fields and fields[0][0] in "xX":
            nets = [field.lower() for field in fields[1:] if "=" not in field]
            found[fields[0].lower()] = (nets[-1], nets[:-1])
    return found


def top_wiring():
    lines = join_lines((ROOT / "cells" / "dapple_bias.sp").read_text())
    start = next(k for k, line in enumerate(lines) if line.lower().startswith(".subckt dapple_bias"))
    stop = next(k for k, line in enumerate(lines) if k > start and line.lower().startswith(".ends"))
    return instances(lines[start + 1:stop])


def ammeter_roots(lines):
    """Each net's representative once the 0 V sources are taken as shorts."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line in lines:
        fields = line.lower().split()
        if len(fields) == 4 and fields[0][0] == "v" and fields[3] in ("0", "dc=0"):
            parent[root(fields[1])] = root(fields[2])
    return root


# every deck

@pytest.mark.parametrize("deck", DECKS)
def test_deck_includes_every_leaf_and_the_top(deck):
    found = includes((ROOT / deck).read_text())
    for cell in LEAVES + ["dapple_bias"]:
        assert f"cells/{cell}.sp" in found


@pytest.mark.parametrize("deck", DECKS + ["benches/loop.py", "benches/model.py", "model/blocks.py"])
def test_deck_reads_no_device_vector(deck):
    text = (ROOT / deck).read_text()
    assert "@" not in text
    # the loop bench's probe net and source are its own, added to the core
    assert not re.search(r"xdut\.x(core|start)\.(?!v?\{probe\})", text, re.IGNORECASE)


# start-up bench copy of the top

def test_startup_copy_wires_the_blocks_as_the_top():
    lines = join_lines((ROOT / "benches" / "startup.sp").read_text())
    bench = instances(lines)
    root = ammeter_roots(lines)
    top = top_wiring()
    top_nets = {net for _, nets in top.values() for net in nets}
    assert top

    for name, (cell, nets) in top.items():
        assert name in bench, f"{name} missing from the start-up bench"
        bench_cell, bench_nets = bench[name]
        assert bench_cell == cell
        expected = [root(TOP_PORTS.get(net, net)) for net in nets]
        assert [root(net) for net in bench_nets] == expected, name

    # an ammeter between two nets of the top would short them
    roots = [root(TOP_PORTS.get(net, net)) for net in top_nets]
    assert len(set(roots)) == len(top_nets)
