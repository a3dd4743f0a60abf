"""saunter table: one model load per corner, corner composition against signoff, a second
simulation of fT, Cgg and ID at one table point per kit, and every bad input of the command.

Tables here are small grids in tmp_path; the CI's full-kit tables are made by `make tables`.
"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from saunter import kits, sim, table

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "table"
# One table point per kit for the second simulation: nmos, L, VGS and VDS in saturation.
POINT = {"sg13g2": (0.13, 0.6, 0.6), "sky130": (0.15, 0.9, 0.9)}
# Cases that miss, each with its measured figure; they run as xfail(strict=False).
KNOWN_MISSES = {
    # |h21| = 1 lies above gm/(2 pi Cgg): y21 = gm + j w Cdg, and the model's drain-gate
    # transcapacitance Cdg (overlap plus intrinsic) is 0.45 Cgg on SG13G2 at L = 0.13 um, which
    # lifts the crossing by 1/sqrt(1 - 0.45^2) = 1.12; SKY130 also loses 3 % of gm in its
    # source resistance. Measured ratios: sg13g2 1.12, sky130 1.065.
    "ft_cross:sg13g2": "crossing 1.12 x gm/(2 pi Cgg) at L 0.13 um: the Cdg transcapacitance term",
    "ft_cross:sky130": "crossing 1.065 x gm/(2 pi Cgg) at L 0.15 um: the Cdg transcapacitance term",
}


def saunter(args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "saunter.cli", "table", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


def small(kit, out, corners="tt", lengths=None, vgs=None, vds=None):
    k = kits.kit(kit)
    args = ["--kit", kit, "--corners", corners, "--out", str(out),
            "--vgs", vgs or f"0.2:{k.vdd:g}:0.05", "--vds", vds or f"0.1:{k.vdd:g}:0.1",
            "--l", lengths or f"{k.lmin_um:g},0.5"]
    done = saunter(args)
    assert done.returncode == 0, done.stderr
    return done


# --- one model load per corner ------------------------------------------------------------

@pytest.mark.parametrize("kit, corners", [("sg13g2", "tt,ss_hot_rlow,ff_cold_rhigh"), ("sky130", "tt,ff_cold_rlow")])
def test_one_model_load_per_corner(tmp_path, kit, corners):
    names = corners.split(",")
    lengths = f"{kits.kit(kit).lmin_um:g},0.25,0.5,1"
    small(kit, tmp_path, corners, lengths)
    logs = sorted((tmp_path / "runs").glob("*/deck.log"))
    assert [p.parent.name for p in logs] == sorted(names)
    loads = [table.model_loads(p.read_text()) for p in logs]
    assert sum(loads) == len(names) and loads == [1] * len(names)
    for p in logs:
        # every length after the first is an alterparam and reset in the same process
        assert p.read_text().count("Reset re-loads circuit") == 3
    for name in names:
        with np.load(tmp_path / f"{name}.npz") as t:
            assert str(t["kit"]) == kit and str(t["corner"]) == name
            assert t["nmos_gm_id"].shape == (4, len(t["vds"]), len(t["vgs"]))
            assert str(t["ngspice"]).startswith("45")
            assert all(q in t.files for q in [f"pmos_{q}" for q in table.QUANTITIES + table.DERIVED])
    assert not list(tmp_path.glob("*.tmp"))


def test_model_loads_counts_reads_not_resets():
    log = "Circuit: * a\nReset re-loads circuit * a\n\nCircuit: * a\nReset re-loads circuit * a\nCircuit: * a\n"
    assert table.model_loads(log) == 1
    assert table.model_loads("Circuit: * a\n" * 2) == 2
    assert table.model_loads("") == 0


def test_lengths_change_the_table(tmp_path):
    small("sg13g2", tmp_path, lengths="0.13,1")
    with np.load(tmp_path / "tt.npz") as t:
        short, long = t["nmos_ft"][0], t["nmos_ft"][1]
        j, i = np.argmin(abs(t["vds"] - 0.6)), np.argmin(abs(t["vgs"] - 0.8))
        # fT falls roughly as 1/L^2 in strong inversion and 1/L in velocity saturation
        assert 4 < short[j, i] / long[j, i] < 60


# --- corner composition (design review R4) ---------------------------------------------------

def _signoff_resistance(kit, corner, out):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    done = subprocess.run(["signoff", "sim", str(CASES / f"res_{kit}.toml"), "r", "--schematic", "--corner", corner,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values, failed = sim.parse((out / "spec" / "r" / corner / "run.log").read_text())
    assert not failed and "r_ohm" in values
    return values["r_ohm"]


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
@pytest.mark.parametrize("corner", ["ss_hot_rlow", "ff_cold_rhigh"])
def test_corner_resistance_agrees_with_signoff(tmp_path, kit, corner):
    ours = sim.run(CASES / "resistor.sp", corner, kit=kit, cells=[CASES / f"res1_{kit}.spice"], folder=tmp_path)
    theirs = _signoff_resistance(kit, corner, tmp_path / "signoff")
    assert ours["r_ohm"] == pytest.approx(theirs, rel=1e-3)


def test_sky130_process_section_alone_keeps_nominal_passives(tmp_path):
    """The trap of R4: the kit's own ss section gives res_high_po at nominal, not at the corner's low."""
    c = kits.corner("sky130", "ss_hot_rlow")
    ours = sim.run(CASES / "resistor.sp", c, kit="sky130", cells=[CASES / "res1_sky130.spice"], folder=tmp_path)
    combined = kits.kit("sky130").folder / "libs.tech" / "combined"
    deck = "\n".join(["* the kit's ss section", f".lib {combined}/sky130.lib.spice ss", f".temp {c.temp!r}",
                      (CASES / "res1_sky130.spice").read_text(), *(CASES / "resistor.sp").read_text().splitlines()[2:]])
    folder = tmp_path / "kit_ss"
    folder.mkdir()
    (folder / ".spiceinit").write_text(kits.spiceinit("sky130"))
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    values, _ = sim.parse(done.stdout)
    # the corner's low resistance is well under the nominal one
    assert ours["r_ohm"] < 0.95 * values["r_ohm"]


# --- a second simulation at one point per kit -------------------------------------------------

def _point(tmp_path, kit):
    l_um, vgs, vds = POINT[kit]
    k = kits.kit(kit)
    small(kit, tmp_path / "table", lengths=f"{l_um:g}", vgs=f"0.2:{k.vdd:g}:0.05", vds=f"0.1:{k.vdd:g}:0.1")
    with np.load(tmp_path / "table" / "tt.npz") as t:
        j, i = int(np.argmin(abs(t["vds"] - vds))), int(np.argmin(abs(t["vgs"] - vgs)))
        assert t["vds"][j] == pytest.approx(vds) and t["vgs"][i] == pytest.approx(vgs)
        row = {q: float(t[f"nmos_{q}"][0, j, i]) for q in table.QUANTITIES + table.DERIVED}
        gm_fd = float(np.gradient(t["nmos_id"][0, j], t["vgs"])[i])
    cell = tmp_path / "one_mos.spice"
    cell.write_text(f".subckt one_mos d g s b\nXM d g s b {k.nmos} w={k.length(table.TABLE_W_UM)} l={k.length(l_um)}\n.ends\n")
    got = sim.run(CASES / "h21.sp", "tt", kit=kit, cells=[cell], folder=tmp_path, params=dict(vgs_v=vgs, vds_v=vds))
    return row, gm_fd, got


@pytest.fixture(scope="module", params=["sg13g2", "sky130"])
def point(request, tmp_path_factory):
    return request.param, *_point(tmp_path_factory.mktemp(request.param), request.param)


def test_id_against_an_operating_point(point):
    kit, row, _, got = point
    assert row["id"] == pytest.approx(got["id_a"], rel=1e-3)
    assert row["id_w"] == pytest.approx(got["id_a"] / (table.TABLE_W_UM * 1e-6), rel=1e-3)


def test_cgg_against_y11(point):
    kit, row, _, got = point
    assert row["cgg"] == pytest.approx(got["cgg_f"], rel=0.05)


def test_gm_against_the_slope_of_id(point):
    kit, row, gm_fd, _ = point
    # a centred difference over 50 mV steps: within 5 % of the model's gm in strong inversion
    assert row["gm"] == pytest.approx(gm_fd, rel=0.05)
    assert row["gm_id"] == pytest.approx(row["gm"] / row["id"], rel=1e-9)


def test_ft_against_extrapolated_h21(point):
    kit, row, _, got = point
    assert row["ft"] == pytest.approx(row["gm"] / (2 * math.pi * row["cgg"]), rel=1e-9)
    assert row["ft"] == pytest.approx(got["ft_extrap_hz"], rel=0.05)


def test_ft_against_the_h21_crossing(request, point):
    kit, row, _, got = point
    key = f"ft_cross:{kit}"
    if key in KNOWN_MISSES:
        request.applymarker(pytest.mark.xfail(strict=False, raises=AssertionError, reason=KNOWN_MISSES[key]))
    assert row["ft"] == pytest.approx(got["ft_cross_hz"], rel=0.05)


# --- finger width ---------------------------------------------------------------------------------

def test_finger_width_moves_id_w(tmp_path):
    """--w 5 against the default 2 um on SG13G2 at L 0.13 um, VGS 0.9 V, VDS 0.75 V: ID/W rises about 11 %
    (160 against 179 uA/um, the narrow-width effect), and the 5 um table equals an operating point
    of one 5 um device. A table that ignored --w would give equal ID/W; one that kept the 2 um
    divisor would give 2.5 times too much."""
    for w in ("2", "5"):
        done = saunter(["--kit", "sg13g2", "--corners", "tt", "--out", str(tmp_path / w), "--vgs", "0.6:0.9:0.05",
                        "--vds", "0.75:0.85:0.1", "--l", "0.13", "--w", w])
        assert done.returncode == 0, done.stderr
        assert f"W {w} um" in done.stdout
    id_w = {}
    for w in ("2", "5"):
        with np.load(tmp_path / w / "tt.npz") as t:
            assert float(t["w_um"]) == float(w)
            id_w[w] = float(t["nmos_id_w"][0, 0, -1])
            if w == "5":
                id_a = float(t["nmos_id"][0, 0, -1])
    assert 1.05 < id_w["5"] / id_w["2"] < 1.2, id_w
    k = kits.kit("sg13g2")
    cell = tmp_path / "one_mos.spice"
    cell.write_text(f".subckt one_mos d g s b\nXM d g s b {k.nmos} w={k.length(5.0)} l={k.length(0.13)}\n.ends\n")
    got = sim.run(CASES / "h21.sp", "tt", kit="sg13g2", cells=[cell], folder=tmp_path, params=dict(vgs_v=0.9, vds_v=0.75))
    assert id_a == pytest.approx(got["id_a"], rel=1e-3)
    assert id_w["5"] == pytest.approx(got["id_a"] / 5e-6, rel=1e-3)


# --- bad input: one line, exit 2, no table --------------------------------------------------------

def _refused(done, out, *words):
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("saunter: "), done.stderr
    assert all(w in lines[0] for w in words), lines[0]
    assert not list(Path(out).glob("*.npz")) and not list(Path(out).glob("*.tmp"))


@pytest.mark.parametrize("args, words", [
    (["--kit", "nokit"], ["'nokit'", "sg13g2, sky130"]),
    (["--kit", "sg13g2", "--vgs", "0.9:0.2"], ["--vgs", "reversed"]),
    (["--kit", "sg13g2", "--vgs", "0.5:0.5"], ["--vgs", "empty"]),
    (["--kit", "sg13g2", "--vds", "0.1:1.2:0"], ["--vds", "STEP"]),
    (["--kit", "sg13g2", "--vgs", "abc"], ["--vgs", "'abc'"]),
    (["--kit", "sg13g2", "--vgs", "0.2:0.9:0.3"], ["--vgs", "whole number of steps"]),
    # just past the highest corner supply: sg13g2 1.32 V, sky130 1.98 V
    (["--kit", "sg13g2", "--vgs", "0:1.33:0.01"], ["--vgs", "1.32 V"]),
    (["--kit", "sky130", "--vds", "0:1.99:0.01"], ["--vds", "1.98 V"]),
    (["--kit", "sg13g2", "--vgs=-0.01:0.5:0.01"], ["--vgs", "outside"]),
    (["--kit", "sg13g2", "--vgs"], ["--vgs", "expected one argument"]),
    # just past each end of the length range, and off the grid
    (["--kit", "sg13g2", "--l", "0.125"], ["0.125 um", "0.13 um to 10 um"]),
    (["--kit", "sg13g2", "--l", "10.005"], ["10.005 um", "0.13 um to 10 um"]),
    (["--kit", "sky130", "--l", "0.145"], ["0.145 um", "0.15 um to 20 um"]),
    (["--kit", "sg13g2", "--l", "0.131"], ["0.131 um", "grid", "0.130 um", "0.135 um"]),
    (["--kit", "sg13g2", "--l", "0.13,x"], ["--l", "'0.13,x'"]),
    (["--kit", "sg13g2", "--corners", "tt,ss_cold"], ["'ss_cold'", "ss_hot_rhigh"]),
    (["--kit", "sg13g2", "--jobs", "0"], ["--jobs 0"]),
    # finger width: just under the least finger, off the grid, not a number
    (["--kit", "sg13g2", "--w", "0.295"], ["--w 0.295", "0.3 um"]),
    (["--kit", "sg13g2", "--w", "2.001"], ["--w 2.001", "grid"]),
    (["--kit", "sg13g2", "--w", "wide"], ["--w 'wide'"]),
])
def test_bad_input_is_one_line_and_exit_2(tmp_path, args, words):
    _refused(saunter([*args, "--out", str(tmp_path)]), tmp_path, *words)


def test_limits_themselves_are_accepted(tmp_path):
    small("sg13g2", tmp_path, vgs="0:1.32:0.33", vds="0.02:1.32:0.65", lengths="0.13,10")
    assert (tmp_path / "tt.npz").exists()


def test_missing_pdk_root(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    _refused(saunter(["--kit", "sg13g2", "--out", str(tmp_path)], env=env), tmp_path, "PDK_ROOT is not set")
    env["PDK_ROOT"] = str(tmp_path / "empty")
    _refused(saunter(["--kit", "sky130", "--out", str(tmp_path)], env=env), tmp_path, "no sky130A")


def test_missing_ngspice(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path / "nothing"))
    _refused(saunter(["--kit", "sg13g2", "--out", str(tmp_path)], env=env), tmp_path, "ngspice is not on PATH")


def _kit_without_ff(tmp_path):
    """A PDK_ROOT whose SG13G2 MOS library has only its tt section: ff is an ngspice error."""
    real = kits.kit("sg13g2").folder
    fake = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (fake / "models").mkdir(parents=True)
    (fake / "osdi").symlink_to(real / "libs.tech" / "ngspice" / "osdi")
    for p in (real / "libs.tech" / "ngspice" / "models").iterdir():
        if p.name != "cornerMOSlv.lib":
            (fake / "models" / p.name).symlink_to(p)
    lib = real / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    (fake / "models" / "cornerMOSlv.lib").write_text(f".lib mos_tt\n.lib {lib} mos_tt\n.endl mos_tt\n")
    return dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"))


def test_ngspice_error_leaves_no_table(tmp_path):
    out = tmp_path / "out"
    out.mkdir()
    (out / "tt.npz").write_bytes(b"an earlier table")
    env = _kit_without_ff(tmp_path)
    done = saunter(["--kit", "sg13g2", "--corners", "tt,ff_cold_rlow", "--vgs", "0.2:1.2:0.1", "--vds", "0.1:1.2:0.1",
                    "--l", "0.13", "--out", str(out)], env=env)
    assert done.returncode == 2
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and "ngspice failed at sg13g2 ff_cold_rlow" in lines[0], done.stderr
    # tt ran, but no table of this run is written; the earlier file is as it was
    assert (out / "tt.npz").read_bytes() == b"an earlier table"
    assert not (out / "ff_cold_rlow.npz").exists() and not list(out.glob("*.tmp"))


def test_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "l0.raw"
    path.write_bytes(b"Title: nothing\nthis is no raw file\n")
    with pytest.raises(Exception, match="l0.raw"):
        table.read_sweep(path, kits.kit("sg13g2"), np.array([0.1, 0.2]), np.array([0.1, 0.2]))


def test_range_parser_steps_and_edges():
    assert list(table.parse_range("0.2:0.9", "--vgs", 0.1, 1.32)) == pytest.approx([0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    assert list(table.parse_range("0:1.32:0.33", "--vgs", 0.1, 1.32)) == pytest.approx([0, 0.33, 0.66, 0.99, 1.32])
    with pytest.raises(table.BadInput, match="reversed"):
        table.parse_range("0.9:0.2", "--vgs", 0.1, 1.32)


def test_relative_out_folder(tmp_path):
    done = saunter(["--kit", "sg13g2", "--corners", "tt", "--vgs", "0.2:1.2:0.1", "--vds", "0.1:1.2:0.1",
                    "--l", "0.13", "--out", "tables"], cwd=tmp_path)
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "tables" / "tt.npz").exists()
    assert "wrote 1 tables to tables" in done.stdout
