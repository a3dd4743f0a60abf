# ---------------------------------------------------------------------------
# test_layout_sky130.py: the SKY130 layout script, its builds and refusals
# ---------------------------------------------------------------------------
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))
from saunter import kits, netlist, search  # noqa: E402

SKY = kits.kit("sky130")
DESIGN = json.loads((ROOT / "designs" / "sky130" / "tia.json").read_text())
SCRIPT = ROOT / "layout" / "sky130" / "tia.tcl"


def magic(tmp_path, sizing, label):
    gds = tmp_path / "gds" / f"{label}.gds"
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    env = dict(os.environ, SIZING=str(sizing), OUT=str(gds), PYTHON=sys.executable)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], cwd=ROOT, env=env,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return done, gds


def build(tmp_path, design, label):
    sizing = tmp_path / f"{label}.json"
    sizing.write_text(json.dumps(design, indent=1))
    return magic(tmp_path, sizing, label)


def drc_lvs(tmp_path, design, gds, label):
    """signoff's drc and lvs of one build against its own netlist."""
    _, text = netlist.render_data(design)
    schematic = tmp_path / f"{label}.spice"
    schematic.write_text(text)
    name = f"layout_sky130_{label}"
    config = tmp_path / f"{name}.toml"
    config.write_text("\n".join([
        'include = "signoff/tia_sky130.limits.toml"',
        "[[cell]]",
        'name = "tia_sky130"',
        f'layout = "{gds}"',
        f'schematic = "{schematic}"',
        'ports = "IN OUT REF EN FS G2EN VDD VSS"',
        'parasitics = "rc"', ""]))
    done = subprocess.run(["signoff", "run", "-v", str(config), "--only", "drc,lvs"], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    verdicts = {check: verdict for verdict, check in re.findall(r"^(PASS|FAIL|ERROR|OPEN)\s+(drc|lvs)\b",
                                                                  done.stdout, re.M)}
    return verdicts, done.stdout + done.stderr


def ends(end):
    return search.at_end(DESIGN, SKY, end)


def least():
    """Every size at the layout's least: fingers, M1 and pair fingers counts, resistor bodies."""
    design = json.loads(json.dumps(DESIGN))
    rules = SKY.layout
    for d in design["devices"].values():
        if d["kind"] in ("nmos", "pmos"):
            d["w_um"] = round(rules["finger_w_min_um"] * d["ng"], 6)
    for name in ("m1", "m2a", "m2b"):
        d = design["devices"][name]
        d["ng"] = rules["least_ng"][name]
        d["w_um"] = round(rules["finger_w_min_um"] * d["ng"], 6)
    for name in ("rl", "rf1", "rf2"):
        design["devices"][name]["w_um"] = min(rules["res_widths_um"])
        design["devices"][name]["l_um"] = rules["res_l_min_um"]
    return design


def committed():
    return json.loads(json.dumps(DESIGN))


CASES = {
    "committed": committed,
    "low": lambda: ends("low"),
    "high": lambda: ends("high"),
    "least": least,
    "rf1_half": lambda: search.rf1_half(DESIGN),
    "gm2_quarter": lambda: search.gm2_quarter(DESIGN, SKY.grid_um),
    "low_rf1_half": lambda: search.rf1_half(ends("low")),
    "low_gm2_quarter": lambda: search.gm2_quarter(ends("low"), SKY.grid_um),
    "high_rf1_half": lambda: search.rf1_half(ends("high")),
    "high_gm2_quarter": lambda: search.gm2_quarter(ends("high"), SKY.grid_um),
}


# ---------------------------------------------------------------- builds

@pytest.mark.parametrize("label", list(CASES))
def test_builds_clean_in_drc_and_lvs(tmp_path, label):
    """The layout builds, writes its stamp, and passes signoff's drc and lvs against the netlist of
    the same sizing file: the committed design, the ends of the search space, every size at the
    layout's least, and both sizing faults on the committed design and at each end."""
    design = CASES[label]()
    done, gds = build(tmp_path, design, label)
    assert done.returncode == 0, done.stderr
    assert gds.exists()
    stamp = gds.with_suffix(".stamp").read_text().strip()
    assert stamp == hashlib.sha256((tmp_path / f"{label}.json").read_bytes()).hexdigest()
    verdicts, log = drc_lvs(tmp_path, design, gds, label)
    assert verdicts == {"drc": "PASS", "lvs": "PASS"}, log


def test_rf1_half_draws_a_second_bar():
    """The fault's second bar is drawn: its netlist has one more resistor, which lvs matched above."""
    text = netlist.render_data(search.rf1_half(DESIGN))[1]
    assert len(re.findall(r"^xrf1(_2)? IN MID ", text, re.M)) == 2


# ---------------------------------------------------------------- refusals

def refused(done, gds, words):
    lines = done.stderr.strip().splitlines()
    assert done.returncode == 2, done.stderr
    assert len(lines) == 1 and lines[0].startswith("tia.tcl: ") and words in lines[0], done.stderr
    assert not gds.exists() and not gds.with_suffix(".stamp").exists()


def test_missing_sizing_file_is_refused(tmp_path):
    done, gds = magic(tmp_path, tmp_path / "absent.json", "absent")
    refused(done, gds, "cannot read the sizing file")


def test_garbled_sizing_file_is_refused(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"kit": "sky130", "devices": {')
    done, gds = magic(tmp_path, path, "garbled")
    refused(done, gds, "is not valid JSON")


def test_unknown_kit_is_refused(tmp_path):
    design = committed()
    design["kit"] = "nokit"
    done, gds = build(tmp_path, design, "nokit")
    refused(done, gds, "nokit")


def test_missing_device_is_refused(tmp_path):
    design = committed()
    del design["devices"]["mchold"]
    done, gds = build(tmp_path, design, "no_mchold")
    refused(done, gds, "lacks the device mchold")


@pytest.mark.parametrize("name, change, words", [
    ("m2a", {"w_um": 1.2}, "finger width"),
    ("m1", {"ng": 2, "w_um": 2.76}, "under the layout's least 4"),
    ("rf2", {"l_um": 0.5}, "under the least 0.51"),
    ("rl", {"w_um": 1.0}, "not a width"),
])
def test_size_under_the_least_is_refused(tmp_path, name, change, words):
    design = committed()
    design["devices"][name].update(change)
    if name == "m2a":
        design["devices"]["m2b"].update(change)
    done, gds = build(tmp_path, design, f"small_{name}")
    refused(done, gds, words)
