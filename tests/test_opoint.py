# ---------------------------------------------------------------------------
# test_opoint.py: operating-point report against the op bench
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from saunter import BadInput, kits, netlist, opoint, sim

ROOT = Path(__file__).resolve().parents[1]


# reading the sat bench
def test_sat_lines_read():
    log = ("sat xm1.msky130_fd_pr__nfet_01v8 vgs 0.9 vds 0.8 vsb 0.01 vdss 0.15 margin_mv 650\n"
           "sat xmp2.msky130_fd_pr__pfet_01v8 vgs -1.0 vds -0.7 vsb 0.0 vdss -0.3 margin_mv 400\n")
    got = opoint.sat_devices(log)
    assert got["m1"]["margin_mv"] == 650 and got["mp2"]["vds"] == -0.7


@pytest.mark.parametrize("log", ["", "sat xm1.m vgs 0.9 vds x vsb 0 vdss 0.1 margin_mv 5\n"], ids=["none", "garbled"])
def test_sat_lines_refused(log):
    with pytest.raises(BadInput):
        opoint.sat_devices(log)


# bad input
@pytest.mark.parametrize("text", [None, "{", '{"kit": "nokit", "cell": "tia_nokit", "devices": {}}'],
                         ids=["missing", "garbled", "wrong kit"])
def test_bad_design(text, tmp_path, capsys):
    path = tmp_path / "tia.json"
    if text is not None:
        path.write_text(text)
    assert opoint.main(["--design", str(path), "--out", str(tmp_path / "out")]) == 2
    assert capsys.readouterr().err.startswith("opoint: ")


# second simulation at tt
@pytest.mark.parametrize("kit_name", ["sg13g2", "sky130"])
def test_tt_against_op_bench(kit_name, tmp_path):
    design_path = ROOT / "designs" / kit_name / "tia.json"
    _, design = netlist.load(design_path)
    kit = kits.kit(kit_name)
    cell_file = tmp_path / f"tia_{kit_name}.spice"
    cell_file.write_text(netlist.render_data(design)[1])
    row = opoint.one_corner(kit, design, cell_file, "tt", tmp_path)
    bench = sim.run(ROOT / "benches" / kit_name / "op.sp", "tt", kit=kit_name, cells=[cell_file], folder=tmp_path)
    assert row["idd_a"] * 1e3 == pytest.approx(bench["idd_ma"], rel=0.01)
    assert row["least_sat_mv"] == pytest.approx(min(d["margin_mv"] for d in row["sat"].values()), abs=1e-3)
    # the committed search's closed form at tt, from the same operating point
    assert row["gm2_share"] == pytest.approx(json.loads(design_path.read_text())["size_tia"]["closed_form_tt"]
                                             ["gm2_over_zeroing"], rel=0.01)
