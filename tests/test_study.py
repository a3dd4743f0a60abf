# ---------------------------------------------------------------------------
# test_study.py: bandwidth-extension study figures against second methods
# ---------------------------------------------------------------------------
import json
import math
from pathlib import Path

import pytest

from saunter import BadInput, netlist, sim, size_tia, study

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "sg13g2" / "tia.json"
CASES = ROOT / "tests" / "cases" / "study"


# wiring capacitance of an extraction

def test_wiring_capacitance_by_net():
    got = study.wiring_ff(CASES / "wiring.spice")
    # OUT: Cw0, Cw1, Cw2; Cw4 joins two pieces of OUT and Cw6 is another net
    assert got == pytest.approx({"IN": 0.5, "OUT": 4.0, "MID": 0.7, "a": 0.25})


def test_wiring_capacitance_refuses_bad_input(tmp_path):
    with pytest.raises(BadInput, match="7oo"):
        study.wiring_ff(CASES / "wiring_garbled.spice")
    with pytest.raises(BadInput, match="no such extracted netlist"):
        study.wiring_ff(tmp_path / "none.spice")


# one corner of the committed design

@pytest.fixture(scope="module")
def tt(tmp_path_factory):
    work = tmp_path_factory.mktemp("study")
    _, design = netlist.load(DESIGN)
    cell, text = netlist.render_data(design)
    cell_file = work / f"{cell}.spice"
    cell_file.write_text(text)
    return design, cell_file, work, study.one_corner("tt", design, cell_file, None, work)


@pytest.mark.parametrize("state", ["on", "off"])
def test_closed_form_two_pole_against_the_fit_at_tt(tt, state):
    """(4.28) and (4.29) from the operating point against the fit of the simulated response:
    within 0.7 to 1.4, so that a factor of 2 fails."""
    row = tt[3]
    fitted, form = row["fit"][state], row["closed_form"][state]
    assert 0.7 < form["f0_hz"] / fitted["f0_hz"] < 1.4
    assert 0.7 < form["q"] / fitted["q"] < 1.4


def test_gm2_raises_q_and_the_bandwidth(tt):
    row = tt[3]
    assert row["fit"]["on"]["q"] > row["fit"]["off"]["q"]
    assert row["fit"]["on"]["f3db_hz"] > row["fit"]["off"]["f3db_hz"]
    assert row["closed_form"]["off"]["gm2_s"] < 0.01 * row["closed_form"]["on"]["gm2_s"]


def test_mid_capacitance_against_the_pair_gate_alone(tt):
    """The capacitance at MID that the nodecap deck gives to m2b (its op-point cgg and overlaps)
    against a second simulation: m2b alone at the same bias, its gate driven at 10 MHz, Im(i) / w."""
    design, cell_file, work, row = tt
    op = sim.run(size_tia.DECKS / "smallsig_sg13g2.sp", "tt", cells=[cell_file], folder=work,
                 params=size_tia.resistor_params(design))
    m2b = design["devices"]["m2b"]
    deck = "\n".join([
        "* m2b alone at its operating point",
        f"xm d g s 0 sg13_lv_nmos w={m2b['w_um']}u l={m2b['l_um']}u ng={m2b['ng']}",
        f"vd d 0 {op['vout_v']}", f"vg g 0 dc {op['vmid_v']} ac 1", f"vs s 0 {op['vtail_v']}",
        ".control", "ac lin 1 10meg 10meg", "let c_ff = imag(-i(vg))/(2*pi*10meg)*1e15", "print c_ff", ".endc", ".end"])
    alone = sim.run(deck, "tt", folder=work)["c_ff"]
    assert row["caps_ff"]["c_mid_gm2_ff_on"] == pytest.approx(alone, rel=0.05)


def test_cell_transadmittances_against_the_operating_point(tt):
    """The gm2 cell alone, driven from OUT and from MID, against the hand values from the op
    deck's figures: from MID about -gm(m2b); from OUT the mirrored gm(m2a) less the output
    conductances at OUT, mirror gain mp2_gm / (mp1_gm + mp1_gds + m2a_gds)."""
    design, cell_file, work, row = tt
    op = sim.run(size_tia.DECKS / "smallsig_sg13g2.sp", "tt", cells=[cell_file], folder=work,
                 params=size_tia.resistor_params(design))
    mirror = size_tia.small_signal(op)[6]
    assert row["cell"]["g_mid_ms"] == pytest.approx(-op["m2b_gm"] * 1e3, rel=0.1)
    assert row["cell"]["g_out_ms"] == pytest.approx((mirror * op["m2a_gm"] - op["m2b_gds"] - op["mp2_gds"]) * 1e3, rel=0.1)


def test_balanced_ideal_cell_extends_more_than_the_measured_one(tt):
    row = tt[3]
    measured, balanced = row["ideal_cell"]["measured"], row["ideal_cell"]["balanced"]
    assert balanced["f3db_hz"] > measured["f3db_hz"] > row["fit"]["off"]["f3db_hz"]
