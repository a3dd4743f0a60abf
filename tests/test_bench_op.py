"""benches/sg13g2/op.sp and the runner under it (saunter.kits, saunter.sim).

The measurements are checked on an ideal-element stand-in (a switched resistor), then on the
schematic of tia_sg13g2 at tt: a sane supply current, and the off current against a hand sum
of one-transistor leakages.
"""

import re
from pathlib import Path

import pytest

from saunter import kits, sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/sg13g2/op.sp"
CASES = ROOT / "tests/cases/benches"
CELL = ROOT / "cells/tia_sg13g2.spice"
HEADER = "xmhdr"   # the EN-controlled PMOS header of the cell


def cell():
    if not CELL.exists():
        pytest.fail(f"{CELL} is missing: generate it with `saunter netlist` (make netlists) before this test")
    return CELL


# --- the measurements on a stand-in ----------------------------------------------------

def test_idd_of_a_switched_resistor(tmp_path):
    r, ron, roff, vdd = 300.0, 1.0, 1.2e8, 1.2
    got = sim.run(DECK, "tt", cells=[CASES / "supply.spice"], folder=tmp_path,
                  params=dict(si_r=r, si_ron=ron, si_roff=roff))
    assert got["idd_ma"] == pytest.approx(vdd / (r + ron) * 1e3, rel=1e-6)
    assert got["idd_off_ua"] == pytest.approx(vdd / (r + roff) * 1e6, rel=1e-6)
    assert got.failed == []


def test_idd_follows_the_corner_supply(tmp_path):
    c = kits.corner("sg13g2", "ff_cold_rlow")
    got = sim.run(DECK, c, cells=[CASES / "supply.spice"], folder=tmp_path,
                  params=dict(si_r=300, si_ron=1, si_roff=1.2e8))
    assert c.vdd == 1.32
    assert got["idd_ma"] == pytest.approx(c.vdd / 301 * 1e3, rel=1e-6)


# --- the runner -------------------------------------------------------------------------

def test_unknown_kit_is_named():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.corners("nokit")
    with pytest.raises(kits.KitError, match="nokit"):
        sim.compose(DECK, "tt", kit="nokit", cells=[CASES / "supply.spice"])


def test_corner_missing_from_the_specification_is_named():
    with pytest.raises(kits.KitError, match="ss_cold"):
        kits.corner("sg13g2", "ss_cold")


def test_corners_are_the_specification_s():
    found = kits.corners("sg13g2")
    assert list(found) == ["tt", "ss_hot_rhigh", "ss_hot_rlow", "ff_cold_rlow", "ff_cold_rhigh", "sf", "fs"]
    lines = kits.model_lines("sg13g2", found["ss_hot_rhigh"])
    assert any(line.endswith("cornerMOSlv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerCAP.lib cap_wcs") for line in lines)
    header = kits.header("sg13g2", found["ff_cold_rlow"])
    assert ".temp -40.0" in header and ".param vdd=1.32" in header and "res_bcs" in header
    assert ".param cpd=1.5e-13" in header and ".param cload=5e-14" in header


def test_deck_copies_of_models_and_cells_are_replaced(tmp_path):
    text = sim.compose(DECK, "ss_hot_rlow", cells=[CASES / "supply.spice"])
    assert "mos_tt" not in text and "res_typ" not in text
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text
    assert text.count(".subckt tia_sg13g2") == 1
    # the corner's parameters come after the deck's defaults, so they win
    assert text.index(".param vdd=1.08") > text.index(".param vdd=1.2 cpd=150f")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sim.SimError, match="ngspice"):
        sim.run(DECK, "tt", cells=[CASES / "supply.spice"], folder=tmp_path)


def test_ngspice_error_raises(tmp_path):
    deck = "* a deck that names a subcircuit nobody defines\nx1 a 0 no_such_cell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match="ngspice failed"):
        sim.run(deck, "tt", folder=tmp_path)


def test_deck_with_its_own_temperature_raises(tmp_path):
    deck = "* a deck that sets its temperature\n.temp 50\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(sim.SimError, match=r"\.temp"):
        sim.run(deck, "tt", folder=tmp_path)


def test_missing_cell_raises(tmp_path):
    with pytest.raises(sim.SimError, match="missing"):
        sim.run(DECK, "tt", cells=[tmp_path / "tia_sg13g2.spice"], folder=tmp_path)


def test_failed_and_unreadable_figures_are_none():
    values, failed = sim.parse("a = 1.5\nb = failed\nc = -nan\n meas ac d when x=1 fall=1 failed!\ne = 2 at= 3\n")
    assert values == {"a": 1.5, "b": None, "c": None, "d": None, "e": 2.0}
    assert failed == ["b", "c", "d"]


# --- the cell at tt -----------------------------------------------------------------------

def test_op_of_the_cell_at_tt(tmp_path):
    got = sim.run(DECK, "tt", cells=[cell()], folder=tmp_path)
    # about 5.5 mA at tt for everything (Architecture, section 2); 8 mA is the worst-corner limit
    assert 1.0 < got["idd_ma"] < 8.0
    assert got["idd_off_ua"] > 0


def mos_devices(text):
    """[(instance, polarity, model, parameters)] of the cell's sg13_lv MOS devices."""
    return [(m[1], m[3], m[2], m[4]) for m in
            re.finditer(r"(?im)^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_([np])mos)\s+(.*)$", text)]


def test_idd_off_against_single_device_runs(tmp_path):
    """idd_off_ua of op.sp against a second simulation: the devices on VDD, one at a time.

    With EN low every current from VDD flows through a device with a terminal on VDD. Each such
    device is run alone (tests/cases/benches/one_nmos.sp, one_pmos.sp) at the VGS and VDS it
    has in the cell's EN-low operating point, and the currents are summed. The sum must agree
    within 5 %: enough to catch a unit slip or a factor of 2. The header mhdr must be among the
    devices; its own leakage at VGS = 0, VDS = VDD is printed beside (the hand value that design
    review R5 names). Gate tunnelling of the on devices (minv_p, mpu) is left out: under 0.1 nA.
    """
    text = cell().read_text()
    devices = mos_devices(text)
    vdd = kits.corner("sg13g2", "tt").vdd
    probes = [f'echo "dev {name} $&@n.xdut.{name}.n{model}[vgs] $&@n.xdut.{name}.n{model}[vds]"'
              for name, _, model, _ in devices]
    deck = (CASES / "off_state.sp").read_text().replace("* PROBES", "\n".join(probes))
    off = sim.run(deck, "tt", cells=[cell()], folder=tmp_path, base=CASES)
    seen = {m[1]: (float(m[2]), float(m[3]))
            for m in re.finditer(r"(?m)^dev (\S+) (\S+) (\S+)\s*$", Path(off.log).read_text())}
    assert sorted(seen) == sorted(name for name, *_ in devices)
    on_vdd = [m[1] for m in re.finditer(r"(?im)^(x\w+)\s+(\S+)\s+\S+\s+(\S+)\s+\S+\s+sg13_lv_", text)
              if "VDD" in (m[2], m[3])]
    assert HEADER in on_vdd, f"the header {HEADER} has no terminal on VDD"

    got = sim.run(DECK, "tt", cells=[cell()], folder=tmp_path)
    assert got["idd_off_ua"] == pytest.approx(off["idd_off_ua"], rel=1e-6)

    def alone(model, polarity, params, vgs, vds):
        wrapper = tmp_path / "one_mos.spice"
        wrapper.write_text(f".subckt one_mos d g s b\nxm d g s b {model} {params}\n.ends\n")
        return sim.run(CASES / f"one_{polarity}mos.sp", "tt", cells=[wrapper], folder=tmp_path,
                       params=dict(vgs_v=abs(vgs), vds_v=abs(vds), vsb_v=0))["id_a"]

    total, parts = 0.0, []
    for name, polarity, model, params in devices:
        if name not in on_vdd:
            continue
        i_a = alone(model, polarity, params, *seen[name])
        total += i_a * 1e6
        parts.append(f"{name} {i_a * 1e9:.3g} nA")
        if name == HEADER:
            parts.append(f"(header at VGS 0, VDS VDD: {alone(model, polarity, params, 0, vdd) * 1e9:.3g} nA)")
    assert got["idd_off_ua"] == pytest.approx(total, rel=0.05), \
        f"idd_off {got['idd_off_ua'] * 1e3:.3g} nA against the sum {total * 1e3:.3g} nA: " + "; ".join(parts)
