"""sat_margin_mv of benches/sg13g2/sat.sp on the schematic of tia_sg13g2, at every corner.

Every device meant to be saturated keeps |vds| - |vdss| >= 50 mV at all seven corners of the
specification (Architecture, section 2; design review R11). A corner that misses stays listed
in KNOWN_MISSES, with its figure, and runs as xfail(strict=False); only a missed assertion
is the expected failure, so a missing cell or an ngspice error still fails. No case is deleted.
"""

import re
from pathlib import Path

import pytest

from saunter import kits, sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/sg13g2/sat.sp"
CASES = ROOT / "tests/cases/benches"
CELL = ROOT / "cells/tia_sg13g2.spice"
LEAST_MV = 50.0

# Corners where the cell misses, each with its figure. None on the present sizing.
KNOWN_MISSES = {}


def cell():
    if not CELL.exists():
        pytest.fail(f"{CELL} is missing: generate it with `saunter netlist` (make netlists) before this test")
    return CELL


def corner_cases():
    cases = []
    for name in kits.corners("sg13g2"):
        marks = [pytest.mark.xfail(strict=False, raises=AssertionError, reason=KNOWN_MISSES[name])] if name in KNOWN_MISSES else []
        cases.append(pytest.param(name, marks=marks, id=name))
    return cases


def device_lines(log):
    """{device: {vgs, vds, vsb, vdss, margin_mv}} from the deck's 'sat DEVICE ...' lines."""
    found = {}
    for m in re.finditer(r"(?m)^sat (\S+) vgs (\S+) vds (\S+) vsb (\S+) vdss (\S+) margin_mv (\S+)\s*$", log):
        found[m[1]] = dict(zip(("vgs", "vds", "vsb", "vdss", "margin_mv"), map(float, m.groups()[1:])))
    return found


@pytest.mark.parametrize("corner", corner_cases())
def test_sat_margin_at_corner(corner, tmp_path):
    got = sim.run(DECK, corner, cells=[cell()], folder=tmp_path)
    assert "sat_margin_mv" in got and got["sat_margin_mv"] is not None, f"no sat_margin_mv at {corner}"
    log = Path(got.log).read_text()
    devices = device_lines(log)
    listed = re.search(r"set sat_devices = \( (.*) \)", DECK.read_text())[1].split()
    assert sorted(devices) == sorted(listed), "every listed device prints its margin line"
    least = min(devices, key=lambda d: devices[d]["margin_mv"])
    assert got["sat_margin_mv"] == pytest.approx(devices[least]["margin_mv"], abs=1e-3)
    assert got["sat_margin_mv"] >= LEAST_MV, f"sat_margin_mv {got['sat_margin_mv']:.1f} mV at {corner} ({least})"


def one_device(instance, where):
    """(polarity, the instance's parameters) of instance in the cell netlist, written as subcircuit one_mos."""
    text = cell().read_text()
    m = re.search(rf"(?im)^{re.escape(instance)}\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_([np])mos)\s+(.*)$", text)
    assert m, f"{instance} is not an sg13_lv MOS instance in {cell()}"
    path = where / "one_mos.spice"
    path.write_text(f".subckt one_mos d g s b\nxm d g s b {m[1]} {m[3]}\n.ends\n")
    return m[2], path


def test_sat_margin_against_one_transistor(tmp_path):
    """The least device at tt, alone at the VGS, VDS, VSB of the cell's operating point."""
    got = sim.run(DECK, "tt", cells=[cell()], folder=tmp_path)
    devices = device_lines(Path(got.log).read_text())
    least = min(devices, key=lambda d: devices[d]["margin_mv"])
    op = devices[least]
    polarity, wrapper = one_device(least.split(".")[0], tmp_path)
    alone = sim.run(CASES / f"one_{polarity}mos.sp", "tt", cells=[wrapper], folder=tmp_path,
                    params=dict(vgs_v=op["vgs"], vds_v=op["vds"], vsb_v=op["vsb"]))
    # the op's voltages are read to 6 digits, a few microvolts
    assert alone["sat_mv"] == pytest.approx(got["sat_margin_mv"], abs=0.5)
