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
KLAYOUT = shutil.which("klayout")
pytestmark = pytest.mark.skipif(KLAYOUT is None, reason="klayout is not on PATH")
# every kit's built layout; SKY130's is drawn in Magic and has not landed (signoff/pending)
LAYOUTS = [("sg13g2", "build/gds/tia_sg13g2.gds"),
           pytest.param("sky130", "build/gds/tia_sky130.gds",
                        marks=pytest.mark.xfail(reason="the SKY130 layout is not drawn yet", strict=True))]


def check(gds, design=SMALL):
    done = subprocess.run([KLAYOUT, "-zz", "-r", str(ROOT / "layout" / "structure.py"), "-rd", f"gds={gds}",
                           "-rd", f"design={design}"], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout, done.stderr


def lines(stdout):
    return {line.split(":")[0][6:]: line for line in stdout.splitlines() if line[:4] in ("PASS", "FAIL")}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("structure")

    def draw(variant):
        out = folder / f"{variant}.gds"
        if not out.exists():
            subprocess.run([KLAYOUT, "-zz", "-r", str(CASES / "build.py"), "-rd", f"variant={variant}",
                            "-rd", f"out={out}"], check=True, capture_output=True, timeout=120)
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
