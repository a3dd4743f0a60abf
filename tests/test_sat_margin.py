"""sat_margin_mv of benches/KIT/sat.sp on the schematic of each kit's cell, at every corner.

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
CASES = ROOT / "tests/cases/benches"
KITS = ("sg13g2", "sky130")
LEAST_MV = 50.0
# the one-transistor deck and the model name of each kit's devices
ONE = {"sg13g2": ("one_{}mos.sp", r"sg13_lv_([np])mos"), "sky130": ("one_{}mos_sky130.sp", r"sky130_fd_pr__([np])fet_01v8")}

# Corners where the cell misses, each with its figure. None on the present sizings.
KNOWN_MISSES = {}


def deck(kit):
    return ROOT / "benches" / kit / "sat.sp"


def cell(kit):
    path = ROOT / "cells" / f"tia_{kit}.spice"
    if not path.exists():
        pytest.fail(f"{path} is missing: generate it with `saunter netlist` (make netlists) before this test")
    return path


def corner_cases():
    cases = []
    for kit in KITS:
        for name in kits.corners(kit):
            key = f"{kit}:{name}"
            marks = [pytest.mark.xfail(strict=False, raises=AssertionError, reason=KNOWN_MISSES[key])] if key in KNOWN_MISSES else []
            cases.append(pytest.param(kit, name, marks=marks, id=key))
    return cases


def device_lines(log):
    """{device: {vgs, vds, vsb, vdss, margin_mv}} from the deck's 'sat DEVICE ...' lines."""
    found = {}
    for m in re.finditer(r"(?m)^sat (\S+) vgs (\S+) vds (\S+) vsb (\S+) vdss (\S+) margin_mv (\S+)\s*$", log):
        found[m[1]] = dict(zip(("vgs", "vds", "vsb", "vdss", "margin_mv"), map(float, m.groups()[1:])))
    return found


@pytest.mark.parametrize("kit, corner", corner_cases())
def test_sat_margin_at_corner(kit, corner, tmp_path):
    got = sim.run(deck(kit), corner, kit=kit, cells=[cell(kit)], folder=tmp_path)
    assert "sat_margin_mv" in got and got["sat_margin_mv"] is not None, f"no sat_margin_mv at {corner}"
    log = Path(got.log).read_text()
    devices = device_lines(log)
    listed = re.search(r"set sat_devices = \( (.*) \)", deck(kit).read_text())[1].split()
    assert sorted(devices) == sorted(listed), "every listed device prints its margin line"
    least = min(devices, key=lambda d: devices[d]["margin_mv"])
    assert got["sat_margin_mv"] == pytest.approx(devices[least]["margin_mv"], abs=1e-3)
    assert got["sat_margin_mv"] >= LEAST_MV, f"sat_margin_mv {got['sat_margin_mv']:.1f} mV at {corner} ({least})"


def one_device(kit, instance, where):
    """(polarity, the instance's parameters) of instance in the cell netlist, written as subcircuit one_mos."""
    text = cell(kit).read_text()
    model = ONE[kit][1]
    m = re.search(rf"(?im)^{re.escape(instance)}\s+\S+\s+\S+\s+\S+\s+\S+\s+({model})\s+(.*)$", text)
    assert m, f"{instance} is not a MOS instance of {kit} in {cell(kit)}"
    path = where / "one_mos.spice"
    path.write_text(f".subckt one_mos d g s b\nxm d g s b {m[1]} {m[3]}\n.ends\n")
    return m[2], path


@pytest.mark.parametrize("kit", KITS)
def test_sat_margin_against_one_transistor(kit, tmp_path):
    """The least device at tt, alone at the VGS, VDS, VSB of the cell's operating point."""
    got = sim.run(deck(kit), "tt", kit=kit, cells=[cell(kit)], folder=tmp_path)
    devices = device_lines(Path(got.log).read_text())
    least = min(devices, key=lambda d: devices[d]["margin_mv"])
    op = devices[least]
    instance = least.split(".")[0]
    polarity, wrapper = one_device(kit, instance, tmp_path)
    if kit == "sky130":
        # BSIM4 reports the voltages of its inner nodes, behind the source and drain resistances,
        # so the lone device takes the terminal voltages of the cell's operating point instead
        op = terminal_voltages(kit, instance, polarity, tmp_path)
    alone = sim.run(CASES / ONE[kit][0].format(polarity), "tt", kit=kit, cells=[wrapper], folder=tmp_path,
                    params=dict(vgs_v=op["vgs"], vds_v=op["vds"], vsb_v=op["vsb"]))
    # the op's voltages are read to 6 digits, a few microvolts
    assert alone["sat_mv"] == pytest.approx(got["sat_margin_mv"], abs=0.5)


def terminal_voltages(kit, instance, polarity, where):
    """{vgs, vds, vsb} magnitudes at the terminals of instance in the cell at tt, from the sat deck's
    circuit with the four nodes printed."""
    line = next(x for x in cell(kit).read_text().splitlines() if x.lower().startswith(instance.lower() + " "))
    drain, gate, source, bulk = line.split()[1:5]
    ports = ("IN", "OUT", "REF", "EN", "FS", "G2EN", "VDD", "VSS")
    bench = {"IN": "in", "OUT": "out", "REF": "ref", "EN": "en", "FS": "fs", "G2EN": "g2en", "VDD": "vdd", "VSS": "0"}

    def node(name):
        return f"v({bench[name]})" if name in ports else f"v(xdut.{name})"

    text = deck(kit).read_text()
    prints = [f"let t_{k} = {node(n)}" for k, n in zip("dgsb", (drain, gate, source, bulk))]
    prints += ["print t_d t_g t_s t_b"]
    text = text.replace("print sat_margin_mv", "print sat_margin_mv\n" + "\n".join(prints))
    got = sim.run(text, "tt", kit=kit, cells=[cell(kit)], folder=where, base=deck(kit).parent)
    sign = 1 if polarity == "n" else -1
    return {"vgs": sign * (got["t_g"] - got["t_s"]), "vds": sign * (got["t_d"] - got["t_s"]),
            "vsb": sign * (got["t_s"] - got["t_b"])}
