# ---------------------------------------------------------------------------
# test_structure.py: the layout structure check on small layouts
# ---------------------------------------------------------------------------
"""layout/structure.py on layouts that tests/cases/structure/build.py draws at test time, each
with one defect or just inside or past one tolerance, and on every built layout of the kits."""

import json
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "structure"
SMALL = CASES / "small.json"
SMALL_SKY130 = CASES / "small_sky130.json"
KLAYOUT = shutil.which("klayout")
pytestmark = pytest.mark.skipif(KLAYOUT is None, reason="klayout is not on PATH")
# every kit's built layout
LAYOUTS = [("sg13g2", "build/gds/tia_sg13g2.gds"), ("sky130", "build/gds/tia_sky130.gds")]


def check(gds, design=SMALL):
    done = subprocess.run([KLAYOUT, "-zz", "-r", str(ROOT / "layout" / "structure.py"), "-rd", f"gds={gds}",
                           "-rd", f"design={design}"], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def lines(stdout):
    return {line.split(":")[0][6:]: line for line in stdout.splitlines() if line[:4] in ("PASS", "FAIL")}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("structure")

    def draw(variant, kit="sg13g2"):
        out = folder / f"{kit}_{variant}.gds"
        if not out.exists():
            subprocess.run([KLAYOUT, "-zz", "-r", str(CASES / "build.py"), "-rd", f"variant={variant}",
                            "-rd", f"out={out}", "-rd", f"kit={kit}"], check=True, capture_output=True, timeout=120)
        return out
    return draw


def test_good_layout_passes_with_the_hand_computed_centroids(drawn):
    # m1's gates sit at 1425, 1935, 2445 and 2955 nm: centroid 2190 nm, y 1000 nm (half of 2 um).
    # Pair gates: A at 6405, 6915 and 10875, 11385; B at 7895, 8405, 9385, 9895; both means
    # 35580 / 4 = 8895 nm, y 1500 nm.
    status, out, err = check(drawn("good"))
    assert status == 0, out + err
    found = lines(out)
    assert "m1's gates at (2190.0, 1000.0) nm" in found["centroid m1"]
    assert "m2a at (8895.0, 1500.0) nm (2 units), m2b at (8895.0, 1500.0) nm (2 units); 0.0 nm apart" \
        in found["centroid m2a/m2b"]
    assert "1060 nm from the end gate" in found["dummies m2 right"]


@pytest.mark.parametrize("variant, check_name, status, words", [
    # m2a_3 moved 30 nm right: A's centroid 8910 nm, 15 nm from B's against 10 nm
    ("pair_past", "centroid m2a/m2b", 1, "m2a at (8910.0, 1500.0) nm"),
    # moved 10 nm: 5 nm apart
    ("pair_inside", "centroid m2a/m2b", 0, "5.0 nm apart"),
    # m1's second gate 60 nm right: its centroid 2205 nm, 15 nm from the span's centre
    ("m1_skew_past", "centroid m1", 1, "15.0 nm apart"),
    ("m1_skew_inside", "centroid m1", 0, "5.0 nm apart"),
    # the dummy of m1's left side 1105 nm away against 1100 nm, then 1095 nm
    ("dummy_past", "dummies m1 left", 1, "1105 nm from the end gate"),
    ("dummy_inside", "dummies m1 left", 0, "1095 nm from the end gate"),
    ("no_dummy", "dummies m2 right", 1, "none, not a m2 dummy"),
    ("unmarked_dummy", "dummies m2 right", 1, "unmarked, not a m2 dummy"),
    ("cut_ring", "guard ring", 1, "no closed p+ ring"),
])
def test_each_defect_and_tolerance(drawn, variant, check_name, status, words):
    code, out, err = check(drawn(variant))
    assert code == status, out + err
    line = lines(out)[check_name]
    assert line.startswith("PASS" if status == 0 else "FAIL") and words in line, line


def test_finger_width_off_the_sizing_file_fails(drawn, tmp_path):
    design = json.loads(SMALL.read_text())
    design["devices"]["m1"]["w_um"] = 8.04      # 2.01 um fingers against 2 um drawn
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(design))
    code, out, _ = check(drawn("good"), path)
    assert code == 1 and lines(out)["fingers m1"].startswith("FAIL"), out


# ---------------------------------------------------------------- SKY130

def test_sky130_good_layout_shares_one_centroid(drawn):
    # m1's gates at 1820, 2300 and 13990, 14470 nm; A at 5460, 5940 and 10350, 10830; B at 7090,
    # 7570, 8720, 9200: each sums to 32580, mean 8145 nm. m1 is 2 um high from 500 nm, the pair
    # 3 um from 0, so both centre on 1500 nm.
    status, out, err = check(drawn("good", "sky130"), SMALL_SKY130)
    assert status == 0, out + err
    assert ("m1 at (8145.0, 1500.0) nm (2 units), m2a at (8145.0, 1500.0) nm (2 units), "
            "m2b at (8145.0, 1500.0) nm (2 units); 0.0 nm apart") in lines(out)["centroid m1/m2a/m2b"]
    assert "1380 nm from the end gate (at most 1400 nm)" in lines(out)["dummies m2 left"]


@pytest.mark.parametrize("variant, check_name, status, words", [
    # m1_1 moved 30 nm right: m1's centroid 8160 nm, 15 nm from the pair's against 10 nm
    ("m1_past", "centroid m1/m2a/m2b", 1, "m1 at (8160.0, 1500.0) nm"),
    ("m1_inside", "centroid m1/m2a/m2b", 0, "5.0 nm apart"),
    # m1 lifted 15 nm off the pair's line
    ("m1_high_past", "centroid m1/m2a/m2b", 1, "m1 at (8145.0, 1515.0) nm"),
    # one unit off by 15 nm and the other by 5 nm, in both orders: the farther one counts
    ("a_past_b_inside", "centroid m1/m2a/m2b", 1, "m2a at (8160.0, 1500.0) nm (2 units), m2b at (8150.0"),
    ("b_past_a_inside", "centroid m1/m2a/m2b", 1, "m2a at (8150.0, 1500.0) nm (2 units), m2b at (8160.0"),
    # the dummy of m1's left side 1405 nm away against 1400 nm, then 1395 nm
    ("dummy_past", "dummies m1 left", 1, "1405 nm from the end gate"),
    ("dummy_inside", "dummies m1 left", 0, "1395 nm from the end gate"),
    ("no_dummy", "dummies m2 right", 1, "of m1_1, not a m2 dummy"),
    ("cut_ring", "guard ring", 1, "no closed p+ ring"),
])
def test_sky130_each_defect_and_tolerance(drawn, variant, check_name, status, words):
    code, out, err = check(drawn(variant, "sky130"), SMALL_SKY130)
    assert code == status, out + err
    line = lines(out)[check_name]
    assert line.startswith("PASS" if status == 0 else "FAIL") and words in line, line
    if variant.startswith(("a_past", "b_past")):
        assert "15.0 nm apart" in line, line


@pytest.mark.parametrize("w_um, passed", [(8.02, False), (8.016, True)])
def test_sky130_finger_width_one_grid_step(drawn, tmp_path, w_um, passed):
    # 2005 nm fingers against 2000 nm drawn are one 5 nm grid step off; 2004 nm are not
    design = json.loads(SMALL_SKY130.read_text())
    design["devices"]["m1"]["w_um"] = w_um
    path = tmp_path / "wide.json"
    path.write_text(json.dumps(design))
    code, out, _ = check(drawn("good", "sky130"), path)
    assert (code == 0) == passed and lines(out)["fingers m1"].startswith("PASS" if passed else "FAIL"), out


@pytest.mark.parametrize("what", ["no_gds", "garbled_gds", "no_design", "garbled_design", "nokit"])
def test_missing_or_garbled_input_fails(drawn, tmp_path, what):
    gds, design = drawn("good"), SMALL
    if what == "no_gds":
        gds = tmp_path / "none.gds"
    elif what == "garbled_gds":
        gds = tmp_path / "garbled.gds"
        gds.write_text("not a layout\n")
    elif what == "no_design":
        design = tmp_path / "none.json"
    elif what == "garbled_design":
        design = tmp_path / "garbled.json"
        design.write_text("{ not json")
    else:
        design = tmp_path / "nokit.json"
        design.write_text(SMALL.read_text().replace('"sg13g2"', '"nokit"'))
    code, out, err = check(gds, design)
    assert code == 2 and "PASS" not in out and err.startswith("structure.py: "), out + err


@pytest.mark.parametrize("kit, gds", LAYOUTS)
def test_built_layout(kit, gds):
    code, out, err = check(ROOT / gds, ROOT / "designs" / kit / "tia.json")
    assert code == 0, out + err
