# ---------------------------------------------------------------------------
# test_bad_input.py: every command's bad input through the entry point
# ---------------------------------------------------------------------------
"""Each case runs the installed `saunter` script (or `python -m saunter.study`) on one kind of bad
input and must exit 2 with one error line on stderr, its last, that starts with the command's name
and names the user's own file or option, print no traceback, write nothing into the case's output folder and
leave designs/ and cells/ as they were. A case that still misses is listed in KNOWN_MISSES with
what it does instead, and runs as a listed miss that does not fail the module.
"""

import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from saunter import cli

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2" / "tia.json"
ENTRY = Path(sys.executable).parent / "saunter"
KNOWN_MISSES = {}


def tree_digest(*folders):
    digest = hashlib.sha256()
    for folder in folders:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file():
                digest.update(str(path.relative_to(ROOT)).encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


# --- sizing files with one fault each -----------------------------------------------------------

def _edited(edit):
    data = json.loads(DESIGN.read_text())
    edit(data)
    return json.dumps(data, indent=2)


FILES = {
    "garbled.json": "{ not json",
    "list.json": "[1, 2]",
    "no_devices.json": _edited(lambda d: d.pop("devices")),
    "no_w.json": _edited(lambda d: d["devices"]["m1"].pop("w_um")),
    "no_mp1.json": _edited(lambda d: d["devices"].pop("mp1")),
    "off_grid.json": _edited(lambda d: d["devices"]["rf2"].update(l_um=2.311)),
    "text_size.json": _edited(lambda d: d["devices"]["m1"].update(w_um="wide")),
    "nokit.json": _edited(lambda d: d.update(kit="nokit")),
    "other_kit.json": _edited(lambda d: d.update(kit="sky130")),
    "stamp.txt": "0" * 64 + "\n",
}


@pytest.fixture(scope="module")
def files(tmp_path_factory):
    folder = tmp_path_factory.mktemp("inputs")
    for name, text in FILES.items():
        (folder / name).write_text(text)
    (folder / "a_file").write_text("not a folder\n")
    (folder / "earlier").mkdir()
    (folder / "earlier" / "tia.json").write_text("an earlier sizing file\n")
    return folder


# --- the cases: (id, command words, words the line must hold) ------------------------------------
# {in} is the folder of the sizing files above, {out} a fresh output folder that must stay absent.

CASES = [
    ("top:no_command", [], ["required: COMMAND"]),
    ("top:unknown_command", ["frobnicate"], ["invalid choice", "'frobnicate'"]),
    ("top:unknown_option", ["netlist", "--design", str(DESIGN), "--out", "{out}", "--colour"], ["--colour"]),
    ("table:nokit", ["table", "--kit", "nokit", "--out", "{out}"], ["'nokit'", "sg13g2, sky130"]),
    ("table:no_kit", ["table", "--out", "{out}"], ["--kit"]),
    ("table:vgs_garbled", ["table", "--kit", "sg13g2", "--vgs", "0.2-0.9", "--out", "{out}"], ["--vgs", "'0.2-0.9'"]),
    ("table:vgs_reversed", ["table", "--kit", "sg13g2", "--vgs", "0.9:0.2", "--out", "{out}"], ["--vgs", "reversed"]),
    ("table:vds_past_supply", ["table", "--kit", "sg13g2", "--vds", "0:1.4:0.1", "--out", "{out}"], ["--vds", "1.32 V"]),
    ("table:l_off_grid", ["table", "--kit", "sg13g2", "--l", "0.1333", "--out", "{out}"], ["--l", "grid"]),
    ("table:l_below_least", ["table", "--kit", "sky130", "--l", "0.1", "--out", "{out}"], ["--l", "0.15 um"]),
    ("table:corner_unknown", ["table", "--kit", "sg13g2", "--corners", "tt,zz", "--out", "{out}"], ["'zz'", "tt"]),
    ("table:corner_twice", ["table", "--kit", "sg13g2", "--corners", "tt,tt", "--out", "{out}"], ["--corners", "twice"]),
    ("table:jobs_zero", ["table", "--kit", "sg13g2", "--jobs", "0", "--out", "{out}"], ["--jobs 0"]),
    ("table:pdk_root_unset", ["table", "--kit", "sg13g2", "--out", "{out}"], ["PDK_ROOT"]),
    ("table:pdk_root_nowhere", ["table", "--kit", "sg13g2", "--out", "{out}"], ["PDK_ROOT", "ihp-sg13g2"]),
    ("netlist:absent", ["netlist", "--design", "{in}/absent.json", "--out", "{out}"], ["absent.json", "no such file"]),
    ("netlist:folder", ["netlist", "--design", "{in}", "--out", "{out}"], ["is a folder"]),
    ("netlist:garbled", ["netlist", "--design", "{in}/garbled.json", "--out", "{out}"], ["garbled.json", "not valid JSON"]),
    ("netlist:list", ["netlist", "--design", "{in}/list.json", "--out", "{out}"], ["list.json", "not a JSON object"]),
    ("netlist:no_devices", ["netlist", "--design", "{in}/no_devices.json", "--out", "{out}"], ["no_devices.json", "'devices'"]),
    ("netlist:no_w", ["netlist", "--design", "{in}/no_w.json", "--out", "{out}"], ["no_w.json", "m1", "w_um"]),
    ("netlist:no_mp1", ["netlist", "--design", "{in}/no_mp1.json", "--out", "{out}"], ["no_mp1.json", "mp1"]),
    ("netlist:off_grid", ["netlist", "--design", "{in}/off_grid.json", "--out", "{out}"], ["off_grid.json", "2.311", "grid"]),
    ("netlist:text_size", ["netlist", "--design", "{in}/text_size.json", "--out", "{out}"], ["text_size.json", "'wide'"]),
    ("netlist:nokit", ["netlist", "--design", "{in}/nokit.json", "--out", "{out}"], ["nokit.json", "'nokit'"]),
    ("netlist:out_is_file", ["netlist", "--design", str(DESIGN), "--out", "{in}/a_file"], ["a_file", "not a folder"]),
    ("netlist:no_design", ["netlist", "--out", "{out}"], ["--design"]),
    ("size:nokit", ["size", "tia", "--kit", "nokit", "--out", "{out}"], ["'nokit'", "sg13g2, sky130"]),
    ("size:no_block", ["size"], ["BLOCK"]),
    ("size:zt_negative_db", ["size", "tia", "--kit", "sg13g2", "--zt=-6dB", "--out", "{out}"], ["--zt", "'-6dB'", "0 dBohm"]),
    ("size:zt_zero_db", ["size", "tia", "--kit", "sg13g2", "--zt", "0dB", "--out", "{out}"], ["--zt", "'0dB'"]),
    ("size:zt_no_unit", ["size", "tia", "--kit", "sg13g2", "--zt", "54", "--out", "{out}"], ["--zt", "'54'", "dB"]),
    ("size:zt_below_1_over_gm", ["size", "tia", "--kit", "sg13g2", "--zt", "10ohm", "--trials", "0", "--out", "{out}"],
     ["--zt", "1/gm"]),
    ("size:cpd_negative", ["size", "tia", "--kit", "sg13g2", "--cpd=-150f", "--out", "{out}"], ["--cpd", "positive"]),
    ("size:cload_no_unit", ["size", "tia", "--kit", "sg13g2", "--cload", "50", "--out", "{out}"], ["--cload", "'50'"]),
    ("size:trials_negative", ["size", "tia", "--kit", "sg13g2", "--trials=-1", "--out", "{out}"], ["--trials -1"]),
    ("size:batch_zero", ["size", "tia", "--kit", "sg13g2", "--batch", "0", "--out", "{out}"], ["--batch 0"]),
    ("size:jobs_zero", ["size", "tia", "--kit", "sg13g2", "--jobs", "0", "--out", "{out}"], ["--jobs 0"]),
    ("size:trials_text", ["size", "tia", "--kit", "sg13g2", "--trials", "many", "--out", "{out}"], ["--trials", "'many'"]),
    ("size:pick_outside", ["size", "tia", "--kit", "sg13g2", "--trials", "5", "--pick", "9", "--out", "{out}"], ["--pick 9"]),
    ("size:score_unknown", ["size", "tia", "--kit", "sg13g2", "--score", "zt", "--out", "{out}"], ["--score", "'zt'"]),
    ("size:floor_garbled", ["size", "tia", "--kit", "sg13g2", "--floor", "bw_ratio", "--out", "{out}"], ["--floor"]),
    ("size:vary_key", ["size", "tia", "--kit", "sg13g2", "--vary", "rl.q_um=1:2", "--out", "{out}"], ["--vary", "KEY"]),
    ("size:vary_device", ["size", "tia", "--kit", "sg13g2", "--vary", "rt.l_um=0.5:4", "--out", "{out}"],
     ["--vary", "no device rt"]),
    ("size:vary_off_grid", ["size", "tia", "--kit", "sg13g2", "--vary", "rl.l_um=4.001:8", "--out", "{out}"],
     ["--vary", "grid"]),
    ("size:corner_unknown", ["size", "tia", "--kit", "sg13g2", "--corners", "tt,zz", "--out", "{out}"],
     ["--corners", "'zz'"]),
    ("size:corner_no_tt", ["size", "tia", "--kit", "sg13g2", "--corners", "ss_hot_rlow", "--out", "{out}"],
     ["--corners", "tt"]),
    ("size:start_absent", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/absent.json", "--out", "{out}"],
     ["absent.json", "no such file"]),
    ("size:start_garbled", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/garbled.json", "--out", "{out}"],
     ["garbled.json", "not valid JSON"]),
    ("size:start_no_devices", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/no_devices.json", "--out", "{out}"],
     ["no_devices.json", "'devices'"]),
    ("size:start_no_w", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/no_w.json", "--out", "{out}"],
     ["no_w.json", "w_um"]),
    ("size:start_no_mp1", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/no_mp1.json", "--out", "{out}"],
     ["no_mp1.json", "mp1"]),
    ("size:start_off_grid", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/off_grid.json", "--out", "{out}"],
     ["off_grid.json", "2.311", "grid"]),
    ("size:start_other_kit", ["size", "tia", "--kit", "sg13g2", "--start", "{in}/other_kit.json", "--out", "{out}"],
     ["other_kit.json", "'sky130'"]),
    ("size:designs_without_force", ["size", "tia", "--kit", "sg13g2", "--start", str(DESIGN), "--out", "designs/sg13g2"],
     ["designs/", "--force"]),
    ("size:designs_other_folder", ["size", "tia", "--kit", "sg13g2", "--start", str(DESIGN), "--out", "designs/other",
                                   "--force"], ["designs/sg13g2"]),
    ("size:existing_without_force", ["size", "tia", "--kit", "sg13g2", "--start", str(DESIGN), "--out", "{in}/earlier"],
     ["tia.json exists", "--force"]),
    ("size:out_is_file", ["size", "tia", "--kit", "sg13g2", "--out", "{in}/a_file"], ["a_file", "not a folder"]),
    ("size:pdk_root_unset", ["size", "tia", "--kit", "sg13g2", "--out", "{out}"], ["PDK_ROOT"]),
    ("size:pdk_root_nowhere", ["size", "tia", "--kit", "sg13g2", "--out", "{out}"], ["PDK_ROOT", "ihp-sg13g2"]),
    ("study:no_arguments", [], ["--design"]),
    ("study:absent", ["--design", "{in}/absent.json", "--out", "{out}"], ["absent.json", "no such file"]),
    ("study:other_kit", ["--design", "{in}/other_kit.json", "--out", "{out}"], ["other_kit.json", "sg13g2"]),
    ("study:stamp_mismatch", ["--design", str(DESIGN), "--stamp", "{in}/stamp.txt", "--out", "{out}"],
     ["stamp.txt", "another design"]),
    ("study:extracted_absent", ["--design", str(DESIGN), "--extracted", "{in}/none.spice", "--out", "{out}"],
     ["none.spice", "no such file"]),
    ("study:jobs_zero", ["--design", str(DESIGN), "--jobs", "0", "--out", "{out}"], ["--jobs 0"]),
]

ENVIRONMENT = {"pdk_root_unset": None, "pdk_root_nowhere": "/nonexistent/pdk"}


def _run(case_id, words, files, out):
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    variant = case_id.split(":")[1]
    if variant in ENVIRONMENT:
        if ENVIRONMENT[variant] is None:
            env.pop("PDK_ROOT")
        else:
            env["PDK_ROOT"] = ENVIRONMENT[variant]
    args = [w.replace("{in}", str(files)).replace("{out}", str(out)) for w in words]
    command = [sys.executable, "-m", "saunter.study"] if case_id.startswith("study:") else [str(ENTRY)]
    return subprocess.run(command + args, cwd=ROOT, env=env, capture_output=True, text=True, timeout=600)


def _name(case_id):
    return "study" if case_id.startswith("study:") else "saunter"


@pytest.fixture(scope="module")
def untouched():
    before = tree_digest("designs", "cells")
    yield
    assert tree_digest("designs", "cells") == before, "a bad-input case changed designs/ or cells/"


@pytest.mark.parametrize("case_id, words, expected", CASES, ids=[c[0] for c in CASES])
def test_bad_input(request, untouched, files, tmp_path, case_id, words, expected):
    if case_id in KNOWN_MISSES:
        request.applymarker(pytest.mark.xfail(reason=KNOWN_MISSES[case_id], strict=False))
    out = tmp_path / "out"
    scratch = ROOT / "build" / "sim"
    before = {p.name for p in scratch.glob("size_tia_*")} if scratch.is_dir() else set()
    done = _run(case_id, words, files, out)
    text = f"stdout: {done.stdout!r}\nstderr: {done.stderr!r}"
    assert done.returncode == 2, text
    assert "Traceback" not in done.stderr, text
    # one error line, last; before it only the command's own progress notes (size tia makes its
    # default tables on a fresh clone and says so)
    lines = done.stderr.strip().splitlines()
    assert lines and lines[-1].startswith(_name(case_id) + ": "), text
    assert all(line.startswith("size tia: making the default tables") for line in lines[:-1]), text
    assert all(word in lines[-1] for word in expected), text
    assert not out.exists(), f"{out} was written"
    after = {p.name for p in scratch.glob("size_tia_*")} if scratch.is_dir() else set()
    assert after <= before, f"run folders left behind: {sorted(after - before)}"
    assert not (ROOT / "designs" / "other").exists()
    assert (files / "earlier" / "tia.json").read_text() == "an earlier sizing file\n"


def test_python_m_saunter_is_the_command():
    by_module = subprocess.run([sys.executable, "-m", "saunter", "--help"], capture_output=True, text=True)
    by_script = subprocess.run([str(ENTRY), "--help"], capture_output=True, text=True)
    assert by_module.returncode == by_script.returncode == 0
    assert by_module.stdout == by_script.stdout and "usage: saunter" in by_module.stdout


def test_unexpected_error_keeps_its_traceback_and_exits_3(capsys):
    def broken(args):
        return {}["no such key"]

    assert cli.guarded(broken, None) == cli.EXIT_UNEXPECTED == 3
    err = capsys.readouterr().err
    assert "Traceback" in err and "KeyError" in err


def test_known_error_is_one_line_and_exits_2(capsys):
    def refused(args):
        raise cli.sizes.SizeError("designs/x.json: m1 l_um 0.1 um is under the least length 0.13 um")

    assert cli.guarded(refused, None) == 2
    err = capsys.readouterr().err.splitlines()
    assert err == ["saunter: designs/x.json: m1 l_um 0.1 um is under the least length 0.13 um"]


def test_help_texts():
    table = subprocess.run([str(ENTRY), "table", "--help"], capture_output=True, text=True)
    assert table.returncode == 0 and "DIR/CORNER.npz" in table.stdout and "OUT/" not in table.stdout
    study = subprocess.run([sys.executable, "-m", "saunter.study", "--help"], capture_output=True, text=True)
    assert study.returncode == 0
    words = " ".join(study.stdout.split())
    for phrase in ("the sizing file", "an extracted netlist", "the layout's stamp", "study.json and study.md",
                   "corners run at once", "Exit status"):
        assert phrase in words, phrase
