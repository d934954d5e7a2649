# ---------------------------------------------------------------
# test_layout_centroids.py   matched legs centred in the built GDS
# ---------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT
from measure import centroids

SWAP = ROOT / "tests" / "faults" / "mirror_fingers_swapped.patch"


def build(layout, folder):
    subprocess.run([sys.executable, str(layout / "build.py"), str(folder)], check=True, capture_output=True)
    return folder


def run_tool(*args):
    command = [sys.executable, "-m", "measure.centroids", *map(str, args)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


def mirror_devices(folder):
    """Gate net and area of every pfet on each mirror leg's drain, dummies
    included, as LVS compares them."""
    cell = centroids.Extraction(folder / "bias_core.gds", "bias_core")
    found = {}
    for side in ("Y", "D"):
        port = cell.port(side)
        inner = cell.far_end(cell.select("pfet", cell.port("VPC"), port), port, side)
        devices = [d for d in cell.devices if inner in d.ends and port not in d.ends]
        found[side] = sorted((cell.names[d.gate], round(d.area, 6)) for d in devices)
    return found


def misses(checks):
    return [f"{c.cell} {c.leg} on {c.reference} in {c.axis}: {c.offset:.3f} um" for c in checks if c.result == "FAIL"]


# The GDS is built here, because build/gds does not exist on a clean clone
# when the tests run.
@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return build(ROOT / "layout", tmp_path_factory.mktemp("clean"))


@pytest.fixture(scope="module")
def swapped(tmp_path_factory):
    copy = tmp_path_factory.mktemp("swapped")
    shutil.copytree(ROOT / "layout", copy / "layout", ignore=shutil.ignore_patterns("__pycache__"))
    # the ceiling keeps git from taking a repository above the copy as its own
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(copy.parent))
    subprocess.run(["git", "apply", str(SWAP)], cwd=copy, env=environment, check=True, capture_output=True)
    return build(copy / "layout", copy / "gds")


# ---------------------------------------------------------------
# drawn cells
# ---------------------------------------------------------------

@pytest.mark.parametrize("cell", centroids.CELLS)
def test_every_leg_on_its_reference(clean, cell):
    _, checks, _ = centroids.measure(clean, [cell])
    assert any(c.result == "pass" for c in checks)
    if misses(checks):
        pytest.fail("\n".join(misses(checks)), pytrace=False)


def test_trim_leg_weights(clean):
    _, _, gradient = centroids.measure(clean, ["bias_trim"])
    weights = {name: weight for name, weight, _, _ in gradient}
    assert weights == pytest.approx({"leg 0": 1, "leg 1": 2, "leg 2": 4, "leg 3": 8,
                                     "fixed leg": 25 + 1 / 3, "ICAS unit": 8})


def test_swapped_mirror_fingers_fail(clean, swapped):
    _, checks, _ = centroids.measure(swapped, ["bias_core"])
    failed = [c for c in checks if c.result == "FAIL"]
    assert failed and all(c.leg == "mirror into D" for c in failed)
    assert all(abs(c.offset) > 100 * centroids.TOLERANCE_UM for c in failed)

    assert mirror_devices(swapped) == mirror_devices(clean)


def test_table_and_verdict(clean):
    result = run_tool(clean, "--cell", "bias_core", "--cell", "bias_trim")
    assert result.returncode == 0, result.stderr
    assert "mirror into D" in result.stdout and "error LSB" in result.stdout


# ---------------------------------------------------------------
# known answers of the measurement
# ---------------------------------------------------------------

def test_gate_area_weighting(tmp_path):
    # a 1 x 2 um gate at (1.5, 1) and a 2 x 4 um gate at (13, 2) on one gate net
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("known")

    def box(spec, *corners):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(*corners))

    box((65, 20), 0, 0, 3, 2)
    box((65, 20), 10, 0, 16, 4)
    box((93, 44), -0.2, -0.2, 16.2, 4.2)
    box((66, 20), 1, -0.2, 2, 6)
    box((66, 20), 12, -0.2, 14, 6)
    box((66, 20), 1, 5, 14, 6)
    box((66, 44), 5, 5.4, 5.17, 5.57)
    box((67, 20), 4.9, 5.3, 5.27, 5.67)
    box((67, 44), 5, 5.4, 5.17, 5.57)
    box((68, 20), 4.9, 5.3, 5.27, 5.67)
    cell.shapes(layout.layer(68, 5)).insert(db.DText("G", 5.085, 5.485))
    path = tmp_path / "known.gds"
    layout.write(str(path))

    extraction = centroids.Extraction(path, "known")
    leg = extraction.leg("both", extraction.select("nfet", extraction.port("G")))
    assert len(leg.devices) == 2
    assert (leg.area, leg.x, leg.y) == pytest.approx((10, 10.7, 1.8), abs=1e-9)


def test_missing_gds_fails(tmp_path):
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "bias_core.gds: no such file" in result.stderr


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_garbled_gds_fails(clean, tmp_path, garble):
    for cell in centroids.CELLS:
        shutil.copy(clean / f"{cell}.gds", tmp_path)
    target = tmp_path / "bias_trim.gds"
    data = target.read_bytes()
    target.write_bytes(data[:len(data) // 2] if garble == "truncated" else b"not a layout\n" * 100)
    result = run_tool(tmp_path)
    assert result.returncode != 0
    assert "bias_trim.gds: not a readable GDS" in result.stderr


def test_missing_port_label_fails(clean, tmp_path):
    layout = db.Layout()
    layout.read(str(clean / "bias_core.gds"))
    texts = layout.top_cell().shapes(layout.layer(68, 5))
    for shape in [shape for shape in texts.each() if shape.text_string == "Y"]:
        texts.erase(shape)
    layout.write(str(tmp_path / "bias_core.gds"))
    result = run_tool(tmp_path, "--cell", "bias_core")
    assert result.returncode != 0
    assert "no net labelled Y" in result.stderr
