"""The search of `saunter size tia` (src/saunter/search.py) and the two sizing faults.

R13: a 20-trial search in batches of 10 over two corners starts four ngspice processes, each of
which reads its models once. R2: a trial whose pair is past the zin-zeroing gm2 rings on and is
rejected before it is scored. R3: the fault scripts edit a sizing file by key, whatever its values.
The layout is built at the corners of the search space.
"""

import json
import math
import re
import os
import subprocess
import sys
from pathlib import Path

import pytest

from saunter import kits, netlist, search, sim, size_tia, table

ROOT = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "designs" / "sg13g2" / "tia.json").read_text())
KIT = kits.kit("sg13g2")
FAULTS = ROOT / "tests" / "faults"


def layout(tmp_path, design, label):
    path = tmp_path / f"{label}.json"
    path.write_text(json.dumps(design))
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(tmp_path))
    return subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "sg13g2" / "tia.py"),
                           "-rd", f"design={path}", "-rd", f"out={tmp_path / label}.gds"],
                          cwd=ROOT, env=env, capture_output=True, text=True)


# --- the search space ---------------------------------------------------------------------------

def test_bounds_take_the_layout_s_least_sizes():
    space = {name: (lo, hi) for name, _, lo, hi, _ in search.bounds(KIT)}
    least = KIT.layout
    assert space["m1"][0] == least["least_ng"]["m1"]
    assert space["rl"][0] == least["least_l_um"]["rl"]
    assert space["m2"][0] == least["search_least_finger_um"]["m2a"]
    assert space["rf1"][0] == least["res_l_min_um"]
    assert all(lo < hi for lo, hi in space.values())


def test_search_low_of_the_pair_is_four_least_drawable_fingers():
    """R25: the search's low for the pair finger is four times the layout's least, rounded up to
    the grid, so that a quarter of any searched pair can be drawn."""
    least = KIT.layout
    for name in ("m2a", "m2b"):
        drawable, low = least["least_finger_um"][name], least["search_least_finger_um"][name]
        assert low == pytest.approx(math.ceil(4 * drawable / KIT.grid_um - 1e-9) * KIT.grid_um)


@pytest.mark.parametrize("end", ["low", "high"])
def test_layout_builds_at_the_corners_of_the_search_space(tmp_path, end):
    point = [lo if end == "low" else hi for _, _, lo, hi, _ in search.bounds(KIT)]
    design = search.apply(DESIGN, point, KIT)
    done = layout(tmp_path, design, end)
    assert done.returncode == 0, done.stderr
    netlist.render_data(design)


def test_apply_and_point_of_are_inverse():
    point = search.point_of(DESIGN, KIT)
    assert search.point_of(search.apply(DESIGN, point, KIT), KIT) == pytest.approx(point)
    assert search.apply(DESIGN, point, KIT)["devices"] == DESIGN["devices"]


def test_parametric_cell_names_every_searched_size():
    _, text = netlist.render_data(DESIGN)
    cell = search.parametric_cell(text)
    for name in search.PARAM_DEVICES:
        line = next(x for x in cell.splitlines() if x.lower().startswith(f"x{name} "))
        assert f"w={{{name}_w}}" in line and f"l={{{name}_l}}" in line
    # the hold devices keep their numbers
    assert "w=5.000u l=5.000u" in next(x for x in cell.splitlines() if x.startswith("xmchold "))


# --- judging a trial -----------------------------------------------------------------------------

GOOD = {"zt_dbohm": 56.0, "bw_ghz": 3.0, "in_rms_ua": 0.4, "idd_ma": 3.0, "peak_db": 0.2,
        "overshoot_pct": 8.0, "sat_margin_mv": 200.0}
HELD = search.rows(kits.kit("sg13g2"))


def judge(per_corner, *args, **options):
    return search.judge(per_corner, HELD, *args, **options)


# --- rows and margins from each kit's locked specification ------------------------------------

def test_rows_come_from_each_kits_specification():
    assert HELD == {"zt_dbohm": ("min", 54.0, 0.5), "bw_ghz": ("min", 2.5, 0.25), "in_rms_ua": ("max", 1.0, 0.1),
                    "idd_ma": ("max", 8.0, 0.4), "peak_db": ("max", 1.5, 0.3), "overshoot_pct": ("max", 25.0, 3.0),
                    "sat_margin_mv": ("min", 50.0, 0.0)}
    sky = search.rows(kits.kit("sky130"))
    assert sky["bw_ghz"] == pytest.approx(("min", 1.2, 0.12)) and sky["in_rms_ua"] == pytest.approx(("max", 0.8, 0.08))
    assert search.limits(kits.kit("sky130"))["settle_ns"] == ("max", 30.0)


def test_rows_refuse_a_specification_they_cannot_read(tmp_path):
    text = (ROOT / "signoff" / "tia_sky130.limits.toml").read_text()
    cases = {"garbled.toml": "kind = [", "no_bw.toml": text.replace('figure = "ac.bw_ghz"', 'figure = "ac.bw_other"'),
             "both.toml": text.replace("min = 54\n", "min = 54\nmax = 80\n", 1)}
    for name, body in cases.items():
        (tmp_path / name).write_text(body)
    with pytest.raises(search.BadInput, match="cannot read"):
        search.rows(kits.kit("sky130"), tmp_path / "garbled.toml")
    with pytest.raises(search.BadInput, match="bw_ghz"):
        search.rows(kits.kit("sky130"), tmp_path / "no_bw.toml")
    with pytest.raises(search.BadInput, match="exactly one of min and max"):
        search.rows(kits.kit("sky130"), tmp_path / "both.toml")
    with pytest.raises(search.BadInput, match="cannot read"):
        search.rows(kits.kit("sky130"), tmp_path / "absent.toml")


def test_a_row_just_past_its_sky130_margin():
    sky = search.rows(kits.kit("sky130"))
    good = dict(GOOD, bw_ghz=1.5, in_rms_ua=0.5)
    _, _, constraints, _ = search.judge({"x": dict(good, bw_ghz=1.319)}, sky)
    assert max(constraints) == pytest.approx(0.001 / 1.2, abs=1e-9)
    _, _, constraints, _ = search.judge({"x": dict(good, in_rms_ua=0.721)}, sky)
    assert max(constraints) == pytest.approx(0.001 / 0.8, abs=1e-9)
    _, _, constraints, _ = search.judge({"x": dict(good, bw_ghz=1.321, in_rms_ua=0.719)}, sky)
    assert max(constraints) <= 0


def test_worst_pick_in_both_orders():
    a, b = dict(GOOD, bw_ghz=3.2), dict(GOOD, bw_ghz=2.8)
    assert search.worst({"x": a, "y": b}, "bw_ghz", "min") == (2.8, "y")
    assert search.worst({"y": b, "x": a}, "bw_ghz", "min") == (2.8, "y")
    a, b = dict(GOOD, overshoot_pct=9.0), dict(GOOD, overshoot_pct=4.0)
    assert search.worst({"x": a, "y": b}, "overshoot_pct", "max") == (9.0, "x")
    assert search.worst({"y": b, "x": a}, "overshoot_pct", "max") == (9.0, "x")


def test_missing_figure_is_never_zero():
    with pytest.raises(Exception, match="bw_ghz is missing at y"):
        search.worst({"x": GOOD, "y": dict(GOOD, bw_ghz=None)}, "bw_ghz", "min")
    state, value, _, reason = judge({"x": GOOD, "y": {k: v for k, v in GOOD.items() if k != "in_rms_ua"}})
    assert state == "failed" and value is None and "in_rms_ua" in reason
    state, *_ = judge({"x": GOOD, "y": dict(GOOD, zt_dbohm=None)})
    assert state == "failed"


def test_scored_trial_takes_the_least_bandwidth_and_its_constraints():
    state, values, constraints, _ = judge({"x": dict(GOOD, bw_ghz=3.4), "y": dict(GOOD, bw_ghz=2.9)})
    assert state == "scored" and values == (2.9,)
    assert len(constraints) == 2 * len(HELD) and all(c <= 0 for c in constraints)
    # just past the margin of a row: zt 54.49 dBohm against 54 + 0.5, as a share of 54
    _, _, constraints, _ = judge({"x": dict(GOOD, zt_dbohm=54.49), "y": GOOD})
    assert max(constraints) == pytest.approx(0.01 / 54, abs=1e-9)
    _, _, constraints, _ = judge({"x": dict(GOOD, zt_dbohm=54.51), "y": GOOD})
    assert max(constraints) <= 0


def test_constraints_are_shares_of_their_limits():
    """A row missed by a tenth of its limit weighs the same whatever its unit."""
    _, _, zt, _ = judge({"x": dict(GOOD, zt_dbohm=54.5 - 5.4)})
    _, _, idd, _ = judge({"x": dict(GOOD, idd_ma=7.6 + 0.8)})
    assert max(zt) == pytest.approx(0.1) and max(idd) == pytest.approx(0.1)


def test_score_on_the_least_bandwidth_ratio_in_both_orders():
    a, b = dict(GOOD, bw_ratio=1.3, bw_ghz=2.9), dict(GOOD, bw_ratio=1.1, bw_ghz=3.2)
    for pair in ({"x": a, "y": b}, {"y": b, "x": a}):
        assert judge(pair, ("bw_ratio",))[1] == (1.1,)
        assert judge(pair, ("bw_ghz", "bw_ratio"))[1] == (2.9, 1.1)


def test_floor_just_past_and_just_met():
    pair = {"x": dict(GOOD, bw_ratio=1.19), "y": dict(GOOD, bw_ratio=1.4)}
    _, _, constraints, _ = judge(pair, floors={"bw_ratio": 1.2})
    assert len(constraints) == 2 * len(HELD) + 1 and constraints[-1] == pytest.approx(0.01 / 1.2)
    pair["x"]["bw_ratio"] = 1.21
    _, _, constraints, _ = judge(pair, floors={"bw_ratio": 1.2})
    assert max(constraints) <= 0


def test_a_missing_score_figure_fails_the_trial():
    state, *_ = judge({"x": GOOD}, ("bw_ratio",))
    assert state == "failed"
    state, *_ = judge({"x": dict(GOOD, bw_ratio=None)}, floors={"bw_ratio": 1.2})
    assert state == "failed"


def test_pareto_front_in_both_orders():
    rows = [{"id": 1, "bw_ghz": 3.0, "bw_ratio": 1.10}, {"id": 2, "bw_ghz": 2.9, "bw_ratio": 1.20},
            {"id": 3, "bw_ghz": 2.8, "bw_ratio": 1.15}, {"id": 4, "bw_ghz": 3.0, "bw_ratio": 1.05}]
    for order in (rows, rows[::-1]):
        assert [r["id"] for r in search.pareto(order)] == [1, 2]


def test_ringing_or_overshoot_past_the_limit_is_rejected():
    assert judge({"x": GOOD, "y": dict(GOOD, overshoot_pct=None)})[0] == "rejected"
    assert judge({"x": dict(GOOD, overshoot_pct=25.1), "y": GOOD})[0] == "rejected"
    assert judge({"x": dict(GOOD, overshoot_pct=24.9), "y": GOOD})[0] == "scored"


def test_an_ngspice_error_fails_only_its_trial():
    log = ("saunter trial 0\nzt_dbohm = 56\nsaunter trial 1\nError: timestep too small\n"
           "saunter trial 2\nbw_ghz = 3\nsaunter trial end\n")
    got = search.judge_segments(log, 4)
    assert got[0]["zt_dbohm"] == 56 and got[2]["bw_ghz"] == 3
    assert got[1].startswith("ngspice: ") and got[3].startswith("no output")


def test_stand_in_past_the_zeroing_gm2_is_rejected(tmp_path):
    """R2: the pair at four times its width puts gm2 past the zin-zeroing value at ff_cold_rhigh."""
    point = search.point_of(DESIGN, KIT)
    point[[n for n, *_ in search.SPACE["sg13g2"]].index("m2")] = 4 * point[5]
    stand_in = search.apply(DESIGN, point, KIT)
    cell = tmp_path / "tia_sg13g2.spice"
    cell.write_text(netlist.render_data(stand_in)[1])
    d = stand_in["devices"]
    op = sim.run(size_tia.DECKS / "smallsig_sg13g2.sp", "ff_cold_rhigh", cells=[cell], folder=tmp_path,
                 params={"rf1_w": f"{d['rf1']['w_um']}u", "rf1_l": f"{d['rf1']['l_um']}u",
                         "rf2_w": f"{d['rf2']['w_um']}u", "rf2_l": f"{d['rf2']['l_um']}u"})
    _, ro, _, gm2, rf1, rf2, _ = size_tia.small_signal(op)
    assert gm2 > size_tia.theory.gm2_zero_s(ro, rf1, rf2)
    runner = search.Runner(KIT, ["ff_cold_rhigh"], tmp_path, 1)
    got = runner.run([stand_in], netlist.render_data(DESIGN)[1])
    state, value, _, reason = judge({"ff_cold_rhigh": got["ff_cold_rhigh"][0]})
    assert state == "rejected" and value is None, reason


# --- R13: processes and model loads, counted ----------------------------------------------------

def test_twenty_trials_in_two_batches_over_two_corners(tmp_path):
    done = subprocess.run([sys.executable, "-m", "saunter.cli", "size", "tia", "--kit", "sg13g2",
                           "--start", str(ROOT / "designs" / "sg13g2" / "tia.json"), "--trials", "20", "--batch", "10",
                           "--corners", "tt,ss_hot_rhigh", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    record = json.loads((tmp_path / "tia.json").read_text())["size_tia"]
    assert record["search_processes"] == 4 and record["trials"] == 20 and len(record["trials_log"]) == 20
    logs = sorted((ROOT / record["runs"]).glob("batch_*/*/run.log"))
    # two search batches and the batch of the two faults, at two corners each
    assert len(logs) == 6
    for log in logs:
        assert table.model_loads(log.read_text()) == 1
    assert record["worst_bw_ghz"] >= 2.9     # the start, the committed design, is a trial
    assert {"rf1_half", "gm2_quarter", "settle_ns", "figures_per_corner", "ngspice_processes", "pareto"} <= set(record)
    assert record["score"] == ["bw_ghz"] and record["floors"] == {}
    for row in record["pareto"]:
        assert {"bw_ghz", "bw_ratio", "zt_dbohm", "rf1_half", "gm2_quarter", "sizes"} <= set(row)


# --- R3: the fault scripts ---------------------------------------------------------------------------

def other_design():
    """A sizing file whose values differ from the committed ones."""
    d = json.loads(json.dumps(DESIGN))
    d["devices"]["rf1"].update(w_um=1.5, l_um=0.8)
    for name in ("m2a", "m2b"):
        d["devices"][name]["w_um"] = 16.0
    return d


def resistance(tmp_path, w_um, l_um):
    deck = "\n".join(["* one rppd", f"xr a 0 0 rppd w={w_um}u l={l_um}u", "ir 0 a dc 10u", ".control", "op",
                      "let r_ohm = v(a)/10u", "print r_ohm", ".endc", ".end"])
    return sim.run(deck, "tt", folder=tmp_path)["r_ohm"]


@pytest.mark.parametrize("script, edit", [("rf1_half.sh", search.rf1_half),
                                          ("gm2_quarter.sh", lambda d: search.gm2_quarter(d, 0.005))])
def test_fault_script_edits_by_key(tmp_path, script, edit):
    for design in (DESIGN, other_design()):
        path = tmp_path / "tia.json"
        path.write_text(json.dumps(design, indent=2))
        done = subprocess.run(["bash", str(FAULTS / script), design["kit"], str(path)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert json.loads(path.read_text())["devices"] == edit(design)["devices"]
        assert (FAULTS / script).read_text().splitlines()[1].startswith("# Deliberate test bug")


def test_fault_script_needs_its_kit(tmp_path):
    for script in ("rf1_half.sh", "gm2_quarter.sh"):
        done = subprocess.run(["bash", str(FAULTS / script)], cwd=tmp_path, capture_output=True, text=True)
        assert done.returncode != 0 and "usage" in done.stderr


def test_rf1_half_halves_the_resistance(tmp_path):
    for design in (DESIGN, other_design()):
        before = design["devices"]["rf1"]
        after = search.rf1_half(design)["devices"]["rf1"]
        ratio = resistance(tmp_path, after["w_um"], after["l_um"]) / resistance(tmp_path, before["w_um"], before["l_um"])
        assert ratio == pytest.approx(0.50, abs=0.01)


def test_gm2_quarter_quarters_the_pair(tmp_path):
    for design in (DESIGN, other_design()):
        for name in ("m2a", "m2b"):
            before, after = design["devices"][name], search.gm2_quarter(design, 0.005)["devices"][name]
            assert after["w_um"] / before["w_um"] == pytest.approx(0.25, abs=0.01)
            assert after["ng"] == before["ng"] and after.get("units") == before.get("units")


def test_rf1_half_builds(tmp_path):
    """Both builds accept the edited committed design: a build that fails would be no catch."""
    edited = search.rf1_half(DESIGN)
    netlist.render_data(edited)
    size_tia.sizes.check(edited, "rf1_half")
    assert layout(tmp_path, edited, "rf1_half").returncode == 0


@pytest.mark.parametrize("where", ["committed", "search low"])
def test_gm2_quarter_builds(tmp_path, where):
    """R25: gm2_quarter is accepted by the size check, the netlist and the layout, on the
    committed design and on a design whose pair sits at the search's low."""
    design = DESIGN
    if where == "search low":
        point = search.point_of(DESIGN, KIT)
        space = search.bounds(KIT)
        index = [name for name, *_ in space].index("m2")
        point[index] = space[index][2]
        design = search.apply(DESIGN, point, KIT)
    edited = search.gm2_quarter(design, KIT.grid_um)
    size_tia.sizes.check(edited, "gm2_quarter")
    netlist.render_data(edited)
    done = layout(tmp_path, edited, "gm2_quarter")
    assert done.returncode == 0, done.stderr


def test_start_outside_the_space_is_clamped_and_said(tmp_path):
    start = json.loads(json.dumps(DESIGN))
    start["devices"]["rl"]["l_um"] = 20.0          # past the search's 16 um
    path = tmp_path / "start.json"
    path.write_text(json.dumps(start))
    done = subprocess.run([sys.executable, "-m", "saunter.cli", "size", "tia", "--kit", "sg13g2", "--start", str(path),
                           "--trials", "1", "--batch", "1", "--corners", "tt", "--out", str(tmp_path / "out")],
                          cwd=ROOT, capture_output=True, text=True)
    assert "the start's rl l_um 20 lies outside the search's 3.94 to 16; its first trial takes 16" in done.stderr
    assert done.returncode in (0, 1), done.stderr


# --- SKY130 ------------------------------------------------------------------------------------

SKY = kits.kit("sky130")
SKY_DESIGN = json.loads((ROOT / "designs" / "sky130" / "tia.json").read_text())


def test_sky130_space_takes_its_layout_limits_and_widths():
    space = search.bounds(SKY)
    pair = next(entry for entry in space if entry[0] == "m2")
    assert pair[2] == SKY.layout["search_least_finger_um"]["m2a"] == pytest.approx(4 * SKY.layout["least_finger_um"]["m2a"])
    widths = [entry for entry in space if entry[1] == "w_um"]
    assert {entry[0] for entry in widths} == {"rl", "rf1", "rf2"}
    assert all(set(search.choices(entry)) <= set(SKY.layout["res_widths_um"]) for entry in widths)


def test_sky130_apply_and_point_of_are_inverse():
    point = search.point_of(SKY_DESIGN, SKY)
    assert search.point_of(search.apply(SKY_DESIGN, point, SKY), SKY) == pytest.approx(point)
    assert search.apply(SKY_DESIGN, point, SKY)["devices"] == SKY_DESIGN["devices"]


def _ends(end):
    return search.at_end(SKY_DESIGN, SKY, end)


@pytest.mark.parametrize("end", ["low", "high"])
def test_sky130_sizing_faults_render_at_the_ends_of_the_space(end):
    """R25, R26: both sizing faults pass the size check and render on SKY130 at each end of its
    search space; rf1_half there is a second equal bar in parallel."""
    design = _ends(end)
    size_tia.sizes.check(design, end)
    for name, edited in (("rf1_half", search.rf1_half(design)), ("gm2_quarter", search.gm2_quarter(design, SKY.grid_um))):
        size_tia.sizes.check(edited, name)
        _, text = netlist.render_data(edited)
        if name == "rf1_half":
            bars = [line for line in text.splitlines() if re.match(r"xrf1(_2)? IN MID ", line)]
            assert len(bars) == 2 and bars[0].split()[4:] == bars[1].split()[4:], bars
        else:
            finger = edited["devices"]["m2a"]["w_um"] / edited["devices"]["m2a"]["ng"]
            assert finger >= SKY.layout["least_finger_um"]["m2a"] - 1e-9


def test_sky130_rf1_half_halves_the_resistance(tmp_path):
    """The second bar halves Rf1 on the committed design, as ngspice's op of both netlists says."""
    values = []
    for design in (SKY_DESIGN, search.rf1_half(SKY_DESIGN)):
        _, text = netlist.render_data(design)
        cell = tmp_path / f"cell{len(values)}.spice"
        cell.write_text(text)
        # OUT and the supplies at 0 V: IN drives Rf1 and Rf2 in series; Rf1 is the drop to MID
        deck = "\n".join(["* rf1 alone", "xdut in out ref en fs g2en vdd 0 tia_sky130", "vout out 0 0", "vin in 0 0.1",
                          "vvdd vdd 0 0", "ven en 0 0", "vg2 g2en 0 0", "vfs fs 0 0", ".control", "op",
                          "let r_ohm = (0.1 - v(xdut.mid))/abs(i(vin))", "print r_ohm", ".endc", ".end"])
        values.append(sim.run(deck, "tt", kit="sky130", cells=[cell], folder=tmp_path)["r_ohm"])
    assert values[1] / values[0] == pytest.approx(0.5, abs=0.01)


def test_sky130_parametric_batch_equals_the_rendered_netlist(tmp_path):
    """The batch's parametric cell (w, l, nf and the junctions as expressions) gives the figures of
    the rendered netlist through the ac bench, for the committed design and a re-sized one."""
    other = _ends("high")
    runner = search.Runner(SKY, ["tt"], tmp_path, jobs=1)
    _, text = netlist.render_data(SKY_DESIGN)
    batch = runner.run([SKY_DESIGN, other], text)["tt"]
    for design, got in zip((SKY_DESIGN, other), batch):
        _, cell_text = netlist.render_data(design)
        cell = tmp_path / f"{len(cell_text)}.spice"
        cell.write_text(cell_text)
        alone = sim.run(ROOT / "benches" / "sky130" / "ac.sp", "tt", kit="sky130", cells=[cell], folder=tmp_path)
        for figure in ("zt_dbohm", "bw_ghz", "in_rms_ua"):
            assert got[figure] == pytest.approx(alone[figure], rel=1e-4), figure


@pytest.mark.parametrize("script, edit", [("rf1_half.sh", search.rf1_half),
                                          ("gm2_quarter.sh", lambda d: search.gm2_quarter(d, SKY.grid_um))])
def test_sky130_fault_script_edits_by_key(tmp_path, script, edit):
    for design in (SKY_DESIGN, _ends("low"), _ends("high")):
        path = tmp_path / "tia.json"
        path.write_text(json.dumps(design, indent=2))
        done = subprocess.run(["bash", str(FAULTS / script), "sky130", str(path)], capture_output=True, text=True)
        assert done.returncode == 0, done.stderr
        assert json.loads(path.read_text())["devices"] == edit(design)["devices"]
