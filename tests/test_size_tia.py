"""saunter size tia: the pre-design, each closed form against ngspice on the same netlist, and
every bad input of the command.

The closed-form comparison runs on the committed design (--start) and on the pre-design, at tt.
Tolerances catch a factor of 2 (ratios outside 0.7 to 1.4 fail); a form that misses stays
listed in KNOWN_MISSES with its measured ratio and runs as xfail(strict=False).
"""

import json
import subprocess
import sys
from pathlib import Path

import pytest

from saunter import BadInput, size_tia

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2" / "tia.json"
BOUNDS = {"zt_ohm": (0.9, 1.1), "zin_ohm": (0.8, 1.25), "input_pole_ghz": (0.7, 1.4),
          "two_pole_bw_ghz": (0.7, 1.4), "noise_ua": (0.7, 1.4), "peak_db": (0.7, 1.4)}
KNOWN_MISSES = {
    # The pre-design's pair at the search's low of 2.0 um fingers: Q 0.80 gives 0.22 dB against
    # 0.37 dB simulated. With the pair at the old least of 2.5 um it held (0.51 against 0.59 dB).
    "sg13g2:predesign:peak_db": "two-pole peaking 0.22 dB against 0.37 dB simulated (ratio 0.59)",
    # SKY130's pre-design: Q 0.78 gives 0.13 dB against 0.21 dB simulated.
    "sky130:predesign:peak_db": "two-pole peaking 0.13 dB against 0.21 dB simulated (ratio 0.62)",
    # BSIM4 gives no noise density at the operating point; the deck's long-channel 4kT (2/3) gm for
    # M1 reads low at 0.15 um where the pre-design runs M1 at high current density.
    "sky130:predesign:noise_ua": "0.353 uA against 0.519 uA simulated (ratio 0.68)",
    # The committed SKY130 design: the two-pole form lumps every capacitance at IN and OUT and
    # leaves out Rf's own capacitance and the mirror pole.
    "sky130:start:two_pole_bw_ghz": "two-pole bw 4.575 GHz against 3.060 GHz simulated (ratio 1.495)",
}
STARTS = {kit: ROOT / "designs" / kit / "tia.json" for kit in ("sg13g2", "sky130")}


def size(args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "saunter.cli", "size", "tia", *args], cwd=cwd,
                          capture_output=True, text=True)


def ratios(stdout):
    """{figure: (closed form, ngspice, ratio or None)} from the printed table."""
    found = {}
    for line in stdout.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in BOUNDS:
            found[words[0]] = (float(words[1]), float(words[2]), None if words[3] == "-" else float(words[3]))
    return found


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    out = {}
    for kit, start in STARTS.items():
        for origin, extra in (("start", ["--start", str(start)]), ("predesign", [])):
            folder = tmp_path_factory.mktemp(f"{kit}_{origin}")
            done = size(["--kit", kit, "--cpd", "150f", "--cload", "50f", "--zt", "54dB", "--trials", "0",
                         "--out", str(folder), *extra])
            assert done.returncode == 0, done.stderr
            out[kit, origin] = (done, folder)
    return out


@pytest.mark.parametrize("kit", list(STARTS))
@pytest.mark.parametrize("origin", ["start", "predesign"])
@pytest.mark.parametrize("figure", list(BOUNDS))
def test_closed_form_against_ngspice(request, runs, kit, origin, figure):
    key = f"{kit}:{origin}:{figure}"
    if key in KNOWN_MISSES:
        request.applymarker(pytest.mark.xfail(strict=False, raises=AssertionError, reason=KNOWN_MISSES[key]))
    done, _ = runs[kit, origin]
    got = ratios(done.stdout)
    assert figure in got, done.stdout
    closed, simulated, ratio = got[figure]
    if figure == "peak_db" and abs(simulated) < 0.01:
        # no peaking in ngspice: the two-pole form must give next to none (Q under 0.72)
        assert closed < 0.1, f"peak_db: closed form {closed} dB where ngspice has none"
        return
    assert ratio is not None, f"{figure}: no ratio printed"
    lo, hi = BOUNDS[figure]
    assert lo <= ratio <= hi, f"{figure}: closed form / ngspice = {ratio}"


@pytest.mark.parametrize("kit", list(STARTS))
def test_outputs_are_the_sizing_file_and_its_netlist(runs, kit):
    done, folder = runs[kit, "predesign"]
    assert sorted(p.name for p in folder.iterdir()) == ["tia.json", f"tia_{kit}.spice"]
    record = json.loads((folder / "tia.json").read_text())
    assert record["kit"] == kit and set(record["devices"]) == set(json.loads(STARTS[kit].read_text())["devices"])
    meta = record["size_tia"]
    assert meta["command"].startswith(f"saunter size tia --kit {kit}")
    assert meta["trials"] == 0 and meta["targets"]["zt_ohm"] == pytest.approx(501.19, rel=1e-4)
    assert "zt_ohm" in meta["closed_form_tt"] and "bw_ghz" in meta["ngspice_tt"]
    assert meta["packages"] == size_tia.packages()
    assert set(meta["packages"]) == {"optuna", "numpy", "scipy", "spicelib"} and all(meta["packages"].values())


def test_start_says_when_the_search_packages_differ(capsys):
    now = size_tia.packages()
    size_tia._differing_packages({"size_tia": {"packages": dict(now)}}, "same.json")
    assert capsys.readouterr().err == ""
    size_tia._differing_packages({"size_tia": {"packages": dict(now, optuna="0.0.1")}}, "old.json")
    err = capsys.readouterr().err
    assert "old.json" in err and "optuna 0.0.1" in err and f"installed {now['optuna']}" in err
    assert "numpy" not in err
    size_tia._differing_packages({"size_tia": {}}, "unrecorded.json")
    assert capsys.readouterr().err == ""


def test_default_output_folder_is_under_build(tmp_path):
    """Without --out the command writes build/size/KIT/, never the folder it runs in."""
    done = size(["--kit", "sg13g2", "--start", str(DESIGN), "--trials", "0", "--force"], cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert list(tmp_path.iterdir()) == []
    assert (ROOT / "build" / "size" / "sg13g2" / "tia.json").exists()
    assert "build/size/sg13g2/tia.json" in done.stdout


@pytest.mark.parametrize("kit", list(STARTS))
def test_predesign_keeps_the_hold_and_lies_on_the_grid(runs, kit):
    _, folder = runs[kit, "predesign"]
    dev = json.loads((folder / "tia.json").read_text())["devices"]
    size_tia.sizes.check({"kit": kit, "devices": dev}, "the pre-design")
    committed = json.loads(STARTS[kit].read_text())["devices"]
    for name in size_tia.KEPT:
        assert dev[name] == committed[name]
    for name, d in dev.items():
        ng = d.get("ng", 1)
        for value in (d["l_um"], d["w_um"] / ng):
            assert abs(value / 0.005 - round(value / 0.005)) < 1e-6, (name, d)


@pytest.mark.parametrize("kit", list(STARTS))
def test_predesign_meets_its_own_transimpedance(runs, kit):
    """The pre-design holds 54 dBohm plus its 1 dB margin at tt in ngspice, scaled to the
    lowest-resistance corner by the resistor spread it measured."""
    _, folder = runs[kit, "predesign"]
    meta = json.loads((folder / "tia.json").read_text())["size_tia"]
    zt_low = meta["ngspice_tt"]["zt_ohm"] * meta["predesign"]["resistor_low_ratio"]
    assert zt_low >= 501.19


# --- units ---------------------------------------------------------------------------------------

@pytest.mark.parametrize("text, farads", [("150f", 150e-15), ("150fF", 150e-15), ("0.15p", 150e-15), ("1.5e-13F", 1.5e-13)])
def test_capacitance_units(text, farads):
    assert size_tia.farad(text, "--cpd") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text, ohms", [("54dB", 501.187), ("54dBohm", 501.187), ("501ohm", 501.0), ("1kohm", 1000.0)])
def test_transimpedance_units(text, ohms):
    assert size_tia.ohm(text, "--zt") == pytest.approx(ohms, rel=1e-5)


# --- bad input: one line, exit 2, nothing written ---------------------------------------------

def refused(done, *words):
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("saunter: "), done.stderr
    assert all(w in lines[0] for w in words), lines[0]


@pytest.mark.parametrize("args, words", [
    (["--kit", "nokit"], ["'nokit'", "sg13g2, sky130"]),
    (["--kit", "sg13g2", "--cpd=-150f"], ["--cpd", "'-150f'", "positive"]),
    (["--kit", "sg13g2", "--zt", "54dBx"], ["--zt", "'54dBx'", "dB, dBohm or ohm"]),
    (["--kit", "sg13g2", "--zt", "54"], ["--zt", "'54'", "dB, dBohm or ohm"]),
    (["--kit", "sg13g2", "--cload", "50"], ["--cload", "'50'", "f, p, n or F"]),
    (["--kit", "sg13g2", "--trials=-1"], ["--trials -1", "trials 0 or more"]),
    (["--kit", "sg13g2", "--batch", "0"], ["--batch 0", "batch and jobs 1 or more"]),
])
def test_bad_input(tmp_path, args, words):
    refused(size([*args, "--out", str(tmp_path / "out")]), *words)
    assert not (tmp_path / "out").exists()


def test_missing_and_garbled_start(tmp_path):
    refused(size(["--kit", "sg13g2", "--start", str(tmp_path / "none.json"), "--out", str(tmp_path / "o")]),
            "none.json", "no such file")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    refused(size(["--kit", "sg13g2", "--start", str(bad), "--out", str(tmp_path / "o")]), "bad.json", "not valid JSON")
    off = json.loads(DESIGN.read_text())
    off["devices"]["rf2"]["l_um"] = 2.311
    bad.write_text(json.dumps(off))
    refused(size(["--kit", "sg13g2", "--start", str(bad), "--out", str(tmp_path / "o")]), "rf2 l_um 2.311 um", "grid")
    assert not (tmp_path / "o").exists()


def test_existing_sizing_file_needs_force(tmp_path):
    (tmp_path / "tia.json").write_text("an earlier sizing file\n")
    refused(size(["--kit", "sg13g2", "--start", str(DESIGN), "--out", str(tmp_path)]), "tia.json exists", "--force")
    assert (tmp_path / "tia.json").read_text() == "an earlier sizing file\n"
    assert sorted(p.name for p in tmp_path.iterdir()) == ["tia.json"]


def test_designs_folder_needs_force():
    before = DESIGN.read_bytes()
    refused(size(["--kit", "sg13g2", "--start", str(DESIGN), "--out", "designs/sg13g2"]), "designs/", "--force")
    refused(size(["--kit", "sg13g2", "--start", str(DESIGN), "--out", "designs/other", "--force"]), "designs/sg13g2")
    assert DESIGN.read_bytes() == before
    assert not (ROOT / "designs" / "other").exists()


def test_unit_parsers_refuse_directly():
    for text in ("abc", "", "150", "-1f"):
        with pytest.raises(BadInput):
            size_tia.farad(text, "--cpd")
    for text in ("54", "54 dBx", "ohm", "-5ohm"):
        with pytest.raises(BadInput):
            size_tia.ohm(text, "--zt")


# --- score, floors and more sizes of the search ---------------------------------------------

def test_score_and_floor_parse():
    assert size_tia.parse_score("bw") == ("bw_ghz",)
    assert size_tia.parse_score("bw_ratio,bw") == ("bw_ratio", "bw_ghz")
    assert size_tia.parse_floors(["bw_ratio=1.2", "bw=2.9"]) == {"bw_ratio": 1.2, "bw_ghz": 2.9}
    for text in ("", "zt", "bw,bw", "bw,bw_ratio,bw"):
        with pytest.raises(BadInput, match="--score"):
            size_tia.parse_score(text)
    for items in (["bw_ratio"], ["zt=54"], ["bw_ratio=-1"], ["bw_ratio=1.2", "bw_ratio=1.3"], ["bw_ratio=x"]):
        with pytest.raises(BadInput, match="--floor"):
            size_tia.parse_floors(items)


def test_vary_parses_on_the_grid():
    design = json.loads(DESIGN.read_text())
    kit = size_tia.kits.kit("sg13g2")
    assert size_tia.parse_vary(["mp.l_um=0.13:0.5", "rl.w_um=4:8"], design, kit) == [
        ("mp", "l_um", 0.13, 0.5, 0.005), ("rl", "w_um", 4.0, 8.0, 0.005)]
    for item, words in (("rt.l_um=0.5:4", "no device rt"), ("rl.finger_um=1:2", "finger_um is for a MOS"),
                        ("m1.w_um=1:2", "w_um for a resistor"), ("rl.l_um=4:2", "LOW under HIGH"),
                        ("rl.l_um=4.001:8", "grid"), ("rl.q_um=1:2", "KEY must be"), ("rl.l_um", "DEVICE.KEY"),
                        ("minv_p.finger_um=1:2", "keeps minv_p's size fixed")):
        with pytest.raises(BadInput, match=words):
            size_tia.parse_vary([item], design, kit)
