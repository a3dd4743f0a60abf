# ---------------------------------------------------------------------------
# test_verify.py: saunter verify's picks on committed values files
# ---------------------------------------------------------------------------
"""The worst-value picks, the mismatch statistics and the choice of netlist of `saunter verify`,
on values files in tests/cases/verify/ and with no simulation, except the one slow case at the end."""

import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from saunter import BadInput, kits, netlist, verify

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "verify"
DESIGN = ROOT / "designs" / "sg13g2" / "tia.json"
ENTRY = Path(sys.executable).parent / "saunter"
ROWS = verify.spec_rows("sg13g2")
CORNERS = list(kits.corners("sg13g2"))
ALL = ["tt", "ss_hot_rhigh", "ss_hot_rlow", "ff_cold_rlow", "ff_cold_rhigh", "sf", "fs"]


def corner_picks(name, corners, kind="layout"):
    values = verify.read_values(CASES / name, ROWS, CORNERS)
    return {p.row.name: p for p in verify.pick_corners(values, ROWS, corners, CASES / name, kind)}


def sample_picks(name, samples, kind="layout"):
    values = verify.read_values(CASES / name, ROWS, CORNERS)
    return {p.row.name: p for p in verify.pick_samples(values, ROWS, samples, CASES / name, kind)}


# ---------------------------------------------------------------- the hand pick

def test_hand_picked_worst_of_the_signoff_run():
    # signoff_sg13g2/values.csv is the spec part of `signoff run signoff/tia_sg13g2.toml` on the
    # committed design after extraction. Its bw lines, as the file holds them:
    #   tt 3.52313, ss_hot_rhigh 2.75711, ss_hot_rlow 3.024, ff_cold_rlow 4.37469,
    #   ff_cold_rhigh 3.98358, sf 3.49613, fs 3.56932 GHz
    # bw is a min row, so the worst is the least, 2.75711 GHz at ss_hot_rhigh; the greatest,
    # 4.37469 GHz, is at the fast corner ff_cold_rlow. noise (a max row) reads 0.405595,
    # 0.389384, 0.451252, 0.418462, 0.369425, 0.409, 0.40109 uA: worst 0.451252 at ss_hot_rlow.
    picks = corner_picks("signoff_sg13g2/values.csv", ALL)
    bw = picks["bw"]
    assert (bw.where, bw.worst) == ("ss_hot_rhigh", 2.75711), f"worst bw picked at {bw.where}: {bw.worst} GHz"
    assert (bw.least, bw.greatest) == (2.75711, 4.37469)
    assert (picks["noise"].where, picks["noise"].worst) == ("ss_hot_rlow", 0.451252)


def test_picks_agree_with_signoff_s_own_table():
    # signoff's table.md of the same run gives Worst and Where for each row: a second computation
    # of every corner and sample pick
    text = (CASES / "signoff_sg13g2" / "table.md").read_text()
    about = {}
    with open(ROOT / "signoff" / "tia_sg13g2.limits.toml", "rb") as f:
        for entry in tomllib.load(f)["spec"]:
            about[entry["about"]] = entry["name"]
    theirs = {}
    for line in text.splitlines()[2:]:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if cells[2]:
            theirs[about[cells[0]]] = (float(cells[2]), cells[4])
    ours = corner_picks("signoff_sg13g2/values.csv", ALL) | sample_picks("signoff_sg13g2/values.csv", 30)
    assert set(ours) == set(theirs)
    for name, (value, where) in theirs.items():
        assert ours[name].where == where, name
        assert ours[name].worst == pytest.approx(value, rel=5e-5), name


# ---------------------------------------------------------------- both orders

@pytest.mark.parametrize("name, where", [("order_first.csv", "tt"), ("order_second.csv", "ss_hot_rhigh")])
def test_worst_corner_in_either_order(name, where):
    picks = corner_picks(name, ["tt", "ss_hot_rhigh"])
    assert len(picks) == 9
    for row, p in picks.items():
        assert p.where == where, row
        expected = p.least if p.row.sense == "min" else p.greatest
        assert p.worst == expected and p.least < p.greatest, row


@pytest.mark.parametrize("name, where", [("samples_first.csv", "tt sample 1"), ("samples_second.csv", "tt sample 2")])
def test_worst_sample_in_either_order(name, where):
    picks = sample_picks(name, 2)
    assert len(picks) == 4
    for row, p in picks.items():
        assert p.where == where, row


def test_a_corner_not_asked_is_not_picked():
    # ss_hot_rlow holds the least zt of the run, 55.58 dBohm; asked for tt and fs only, the pick stays there
    picks = corner_picks("signoff_sg13g2/values.csv", ["tt", "fs"])
    assert (picks["zt"].where, picks["zt"].worst) == ("tt", 57.323370287)


# ---------------------------------------------------------------- mismatch statistics

def test_mean_and_sigma_by_hand():
    # bw_mismatch 3.4, 3.0, 3.2: mean 3.2, sigma sqrt((0.04 + 0.04 + 0) / 2) = 0.2, worst 3.0 (sample 2).
    # overshoot_mismatch 8, 8, 11: mean 9, sigma sqrt((1 + 1 + 4) / 2) = sqrt(3), worst 11 (sample 3).
    picks = sample_picks("hand_samples.csv", 3, "schematic")
    bw, over = picks["bw_mismatch"], picks["overshoot_mismatch"]
    assert (bw.mean, bw.sigma, bw.worst, bw.where) == (pytest.approx(3.2), pytest.approx(0.2), 3.0, "tt sample 2")
    assert (over.mean, over.sigma, over.worst, over.where) == (pytest.approx(9.0), pytest.approx(math.sqrt(3)), 11.0,
                                                               "tt sample 3")


def test_sigma_agrees_with_signoff_s_printed_sigma():
    # mc5/sim.txt is the output of `signoff sim ... ac --corner tt --samples 5` whose values are
    # mc5/values.csv; signoff prints each figure's sigma to three digits
    log = (CASES / "mc5" / "sim.txt").read_text()
    line = next(line for line in log.splitlines() if line.startswith("ac tt mismatch:"))
    printed = {name: float(sigma) for name, sigma in re.findall(r"(\w+)=\S+?\(sigma ([^)]+)\)", line)}
    picks = sample_picks("mc5/values.csv", 5)
    for row, figure in (("zt_mismatch", "zt_dbohm"), ("bw_mismatch", "bw_ghz"), ("peaking_mismatch", "peak_db"),
                        ("overshoot_mismatch", "overshoot_pct")):
        assert picks[row].sigma == pytest.approx(printed[figure], rel=6e-3), row


# ---------------------------------------------------------------- bad values files

@pytest.mark.parametrize("name, words", [
    ("missing_row.csv", ["row bw", "no value at ss_hot_rhigh"]),
    ("garbled.csv", ["line 7", "4 fields"]),
    ("no_such_corner.csv", ["line 9", "'ss_warm_rhigh'", "not a corner"]),
    ("not_a_number.csv", ["line 2", "'failed'"]),
    ("no_header.csv", ["line 1", "header"]),
    ("schematic.csv", ["line 2", "schematic", "verify ran the layout"]),
    ("absent.csv", ["no such values file"]),
])
def test_bad_values_file_fails(name, words):
    with pytest.raises(BadInput) as caught:
        corner_picks(name, ["tt", "ss_hot_rhigh"])
    for word in words:
        assert word in str(caught.value)


def test_a_missing_sample_fails():
    with pytest.raises(BadInput, match="no value in sample 3"):
        sample_picks("samples_first.csv", 3)


def test_a_sample_past_those_asked_fails():
    with pytest.raises(BadInput, match="sample 2, past the 1 asked"):
        sample_picks("samples_first.csv", 1)


# ---------------------------------------------------------------- corners asked

def test_a_process_selects_each_of_its_corners():
    assert verify.select_corners("sg13g2", "tt,ff,ss") == ["tt", "ff_cold_rlow", "ff_cold_rhigh", "ss_hot_rhigh",
                                                           "ss_hot_rlow"]
    assert verify.select_corners("sg13g2", "ss_hot_rlow,ss") == ["ss_hot_rlow", "ss_hot_rhigh"]
    assert verify.select_corners("sky130", "ss") == [c for c, k in kits.corners("sky130").items() if k.process == "ss"]


def test_a_corner_that_does_not_exist_fails():
    with pytest.raises(BadInput, match="'ss_warm' is no corner or process of kit sg13g2"):
        verify.select_corners("sg13g2", "tt,ss_warm")


# ---------------------------------------------------------------- netlist and configuration

def _edited(tmp_path, edit):
    data = json.loads(DESIGN.read_text())
    edit(data)
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def _choice(tmp_path, design, stamp_of):
    gds = tmp_path / "tia.gds"
    gds.write_bytes(b"stand-in")
    gds.with_suffix(".stamp").write_text(hashlib.sha256(Path(stamp_of).read_bytes()).hexdigest() + "\n")
    raw, _ = netlist.load(design)
    _, text = netlist.render(design)
    schematic = tmp_path / "configured.spice"
    schematic.write_text(netlist.render(stamp_of)[1])
    return verify.netlist_choice("sg13g2", raw, text, {"layout": str(gds), "schematic": str(schematic)})


def test_extraction_only_for_the_stamped_design(tmp_path):
    layout, reason = _choice(tmp_path, DESIGN, DESIGN)
    assert layout is not None and reason.startswith("extraction")
    other = _edited(tmp_path, lambda d: d["devices"]["rf2"].update(l_um=2.6))
    layout, reason = _choice(tmp_path, other, DESIGN)
    assert layout is None and "drawn from another sizing file" in reason


def test_configuration_names_the_rendered_netlist(tmp_path):
    text, _ = verify.configuration("sg13g2", tmp_path / "tia_sg13g2.spice", None)
    config = tomllib.loads(text)
    assert config["include"] == "signoff/tia_sg13g2.limits.toml"
    assert config["cell"][0]["schematic"] == str(tmp_path / "tia_sg13g2.spice")
    assert config["cell"][0]["layout"] == ""
    assert [b["name"] for b in config["bench"]] == ["op", "ac", "enable"]
    assert "fault" not in config and "lef" not in config["cell"][0]


def test_bad_kit_and_corner_on_the_command_line(tmp_path):
    out = tmp_path / "out"
    for words, expected in ((["--kit", "nokit"], "'nokit'"), (["--kit", "sg13g2", "--corners", "tt,xx"], "'xx'"),
                            (["--kit", "sg13g2", "--mc", "-1"], "--mc -1"),
                            (["--kit", "sg13g2", "--design", str(tmp_path / "none.json")], "no such file")):
        done = subprocess.run([str(ENTRY), "verify", *words, "--out", str(out)], capture_output=True, text=True,
                              env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
        lines = done.stderr.strip().splitlines()
        assert done.returncode == 2 and len(lines) == 1 and expected in lines[0], done.stderr
        assert not out.exists()


# ---------------------------------------------------------------- R27: the figure of the file given

def test_a_re_sized_file_shows_its_own_figure(tmp_path):
    # Rf2 from 2.425 um to 3.5 um long raises the transimpedance at tt by about 1.5 dB on the
    # schematic; the committed design reads 57.26 dBohm there (schematic) and 57.32 (extraction).
    resized = _edited(tmp_path, lambda d: d["devices"]["rf2"].update(l_um=3.5))
    out = tmp_path / "verify"
    done = subprocess.run([str(ENTRY), "verify", "--kit", "sg13g2", "--corners", "tt", "--mc", "2",
                           "--design", str(resized), "--out", str(out), "--jobs", "2"],
                          capture_output=True, text=True, cwd=ROOT,
                          env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))
    assert done.returncode == 0, done.stderr
    assert "schematic: build/gds/tia_sg13g2.gds was drawn from another sizing file" in done.stdout or \
        "schematic: no layout" in done.stdout
    simulated = (out / "run" / "tia_sg13g2.spice").read_text()
    assert simulated == netlist.render(resized)[1]
    config = tomllib.loads((out / "run" / "tia_sg13g2.toml").read_text())
    assert config["cell"][0]["schematic"] == str(out / "run" / "tia_sg13g2.spice")
    values = verify.read_values(out / "run" / "corners" / "spec" / "values.csv", ROWS, CORNERS)
    zt = {p.row.name: p for p in verify.pick_corners(values, ROWS, ["tt"], "values", "schematic")}["zt"].worst
    assert zt > 57.26 + 1.0, f"zt {zt} dBohm: the committed design's figure, not the re-sized file's"
    assert f"| zt | ac.zt_dbohm | dBohm | least | {zt:.5g} | tt |" in (out / "table.md").read_text()
