"""Drawn sizes on the kit's grid and within the layout's limits (src/saunter/sizes.py): the
netlist and the layout script refuse the same sizing files, and accept the committed design.

Cases are edits of designs/sg13g2/tia.json, by key, written to tmp_path.
"""

import copy
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from saunter import sizes

ROOT = Path(__file__).resolve().parents[1]
DESIGN = json.loads((ROOT / "designs" / "sg13g2" / "tia.json").read_text())


def edited(**changes):
    """The committed design with devices.NAME.KEY set: edited(rf2__l_um=2.311)."""
    data = copy.deepcopy(DESIGN)
    for where, value in changes.items():
        name, key = where.split("__")
        data["devices"][name][key] = value
    return data


def write(tmp_path, data):
    path = tmp_path / "tia.json"
    path.write_text(json.dumps(data, indent=2))
    return path


def netlist(tmp_path, path):
    out = tmp_path / "cells"
    done = subprocess.run([sys.executable, "-m", "saunter.cli", "netlist", "--design", str(path), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    return done, out


def layout(tmp_path, path):
    gds = tmp_path / "gds" / "tia_sg13g2.gds"
    env = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout", TMPDIR=str(tmp_path))
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "sg13g2" / "tia.py"),
                           "-rd", f"design={path}", "-rd", f"out={gds}"], cwd=ROOT, env=env, capture_output=True, text=True)
    return done, gds


def refused(done, *words):
    assert done.returncode == 2, done.stdout + done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1, done.stderr
    assert all(w in lines[0] for w in words), lines[0]


# --- both builds ------------------------------------------------------------------------------

def test_committed_design_builds(tmp_path):
    path = write(tmp_path, DESIGN)
    done, out = netlist(tmp_path, path)
    assert done.returncode == 0, done.stderr
    done, gds = layout(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert gds.exists()


@pytest.mark.parametrize("changes, words", [
    # 1 nm off the grid
    (dict(rf2__l_um=2.311), ["rf2 l_um 2.311 um", "5 nm grid", "2.310 um or 2.315 um"]),
    # a total width whose finger is off the grid: 10.01 um over 4 fingers is 2.5025 um
    (dict(mtail__w_um=10.01), ["mtail finger width", "10.01/4", "2.500 um or 2.505 um"]),
])
def test_off_grid_size_is_refused_by_netlist_and_layout(tmp_path, changes, words):
    path = write(tmp_path, edited(**changes))
    done, out = netlist(tmp_path, path)
    refused(done, "saunter: ", *words)
    assert not out.exists() or not list(out.iterdir())
    done, gds = layout(tmp_path, path)
    refused(done, "tia.py: ", *words)
    assert not gds.parent.exists() or not list(gds.parent.iterdir())


@pytest.mark.parametrize("changes", [dict(rf2__l_um=2.315), dict(mtail__w_um=10.02)])
def test_next_grid_value_builds(tmp_path, changes):
    path = write(tmp_path, edited(**changes))
    done, out = netlist(tmp_path, path)
    assert done.returncode == 0, done.stderr
    key, value = next(iter(changes.items()))
    name = key.split("__")[0]
    line = next(x for x in (out / "tia_sg13g2.spice").read_text().splitlines() if x.startswith(f"x{name} "))
    # the netlist prints the size as drawn
    assert f"{value:.3f}u" in line
    done, gds = layout(tmp_path, path)
    assert done.returncode == 0, done.stderr


def test_five_nm_finger_is_on_the_grid(tmp_path):
    """10.01 um over 2 fingers is 5.005 um, a whole number of 5 nm steps: it is drawable."""
    sizes.check(edited(mfs_n__w_um=10.01, mfs_n__ng=2), "case")


# --- the limits, one case just past each ------------------------------------------------------

@pytest.mark.parametrize("changes, words", [
    (dict(m1__l_um=0.125), ["m1 l_um 0.125 um", "least length 0.13 um"]),
    (dict(minv_n__w_um=0.295), ["minv_n finger width", "0.295 um", "least 0.3 um"]),
    (dict(rf1__w_um=0.495), ["rf1 w_um 0.495 um", "least 0.5 um"]),
    (dict(rf1__l_um=0.495), ["rf1 l_um 0.495 um", "least 0.5 um"]),
    (dict(m2a__w_um=13.2), ["m2a and m2b differ"]),
    (dict(m2b__ng=8, m2b__w_um=23.92), ["m2a and m2b differ"]),
    # the layout's least sizes of single devices (kits.py, least_*)
    (dict(m2a__w_um=1.98, m2b__w_um=1.98), ["m2a finger width 0.495 um", "least 0.5 um"]),
    (dict(mp1__w_um=11.96), ["mp1 finger width 1.495 um", "least 1.5 um"]),
    (dict(mtail__w_um=5.98), ["mtail finger width 1.495 um", "least 1.5 um"]),
    (dict(m1__ng=13, m1__w_um=26.0), ["m1 ng 13", "least 14"]),
    (dict(rl__l_um=3.935), ["rl l_um 3.935 um", "least 3.94 um"]),
    (dict(m2a__units=3, m2b__units=3, m2a__ng=6, m2b__ng=6, m2a__w_um=20.1, m2b__w_um=20.1), ["m2a", "even number of units"]),
    (dict(m2a__units=4, m2b__units=4, m2a__ng=6, m2b__ng=6, m2a__w_um=20.1, m2b__w_um=20.1), ["m2a", "divides ng"]),
    (dict(m1__dummies=0), ["m1 needs at least one dummy"]),
])
def test_just_past_a_limit_is_refused(changes, words):
    with pytest.raises(sizes.SizeError) as caught:
        sizes.check(edited(**changes), "case")
    assert all(w in str(caught.value) for w in words), str(caught.value)


@pytest.mark.parametrize("changes", [
    dict(m1__l_um=0.13), dict(minv_n__w_um=0.3), dict(rf1__w_um=0.5), dict(rf1__l_um=0.5),
    dict(m2a__w_um=2.0, m2b__w_um=2.0), dict(mp1__w_um=12.0), dict(mtail__w_um=6.0),
    dict(m1__ng=14, m1__w_um=28.0), dict(rl__l_um=3.94),
    dict(m2a__units=2, m2b__units=2, m2a__ng=6, m2b__ng=6, m2a__w_um=20.1, m2b__w_um=20.1),
])
def test_a_limit_itself_is_accepted(changes):
    sizes.check(edited(**changes), "case")


def test_grid_helpers():
    assert sizes.on_grid(2.315, 0.005) and not sizes.on_grid(2.311, 0.005)
    assert sizes.nearest(2.311, 0.005) == "2.310 um or 2.315 um"
    with pytest.raises(sizes.SizeError, match="nokit"):
        sizes.check(dict(DESIGN, kit="nokit"), "case")


# --- SKY130 resistor widths, parallel bars and device kinds --------------------------------------

SKY130 = json.loads((ROOT / "designs" / "sky130" / "tia.json").read_text())


def sky130(name, **values):
    data = copy.deepcopy(SKY130)
    data["devices"][name].update(values)
    return data


def test_sky130_resistor_only_at_the_widths_its_generator_draws():
    sizes.check(SKY130, "committed")
    for width in (0.35, 0.69, 1.41, 2.85, 5.73):
        sizes.check(sky130("rf2", w_um=width), "listed width")
    # on the grid, yet no width the generator draws: just under and over 2.85 um, and 5.70 um
    for width in (2.845, 2.855, 5.7):
        with pytest.raises(sizes.SizeError, match=f"rf2 w_um {width:g} um is not a width"):
            sizes.check(sky130("rf2", w_um=width), "unlisted width")


def test_sg13g2_resistor_takes_any_width_on_the_grid():
    sizes.check(edited(rf2__w_um=1.005), "any width")


def test_parallel_bars_are_a_whole_count():
    sizes.check(sky130("rf1", parallel=2), "two bars")
    for value in (0, 1.5, "2", True):
        with pytest.raises(sizes.SizeError, match="parallel"):
            sizes.check(sky130("rf1", parallel=value), "bad bars")


def test_unknown_kind_and_missing_sizes_are_refused():
    with pytest.raises(sizes.SizeError, match="kind 'capacitor'"):
        sizes.check(sky130("rf1", kind="capacitor"), "kind")
    data = copy.deepcopy(SKY130)
    del data["devices"]["m1"]["l_um"]
    with pytest.raises(sizes.SizeError, match="devices.m1 has no l_um"):
        sizes.check(data, "no length")
    with pytest.raises(sizes.SizeError, match="no devices"):
        sizes.check({"kit": "sky130", "cell": "tia_sky130"}, "empty")
