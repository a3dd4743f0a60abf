"""The REF step at FS release against a hand estimate of charge injection, at tt.

The offset-hold devices of cells/tia_sg13g2.spice run alone, OUT held by an ideal source at its
dark level (tests/cases/benches/hold_release.sp). FS falls; REF steps by the charge the opening
switches leave on the hold capacitance. Hand estimate for each switch, with the fast edge's even
split of channel charge and the gate swing after turn-off coupled through the REF-side overlap:

    NMOS (gate FS falls from VDD):   dV = -(Cox W L vgt_n / 2 + Cov_n (V_REF + Vth_n)) / C_hold
    PMOS (gate fsb rises to VDD):    dV = +(Cox W L vgt_p / 2 + Cov_p (VDD - V_REF + |Vth_p|)) / C_hold

vgt, Vth and the overlap capacitances are the PSP operating point of each switch with FS high;
Cox = 3.9 eps0 / tox with the model's tox; C_hold = the hold device's cgg plus the switches'
REF-side overlap and junction capacitance. Each switch alone must agree within 25 %, which
catches a factor of 2 and a swapped sense. The transmission gate's step is the difference of
two such terms of about 4 mV, so the sum is compared only to within 15 % of their magnitudes;
its size against the 1 % band is what the design needs.
"""

import re
from pathlib import Path

import pytest

from saunter import kits, sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/benches/hold_release.sp"
CELL = ROOT / "cells/tia_sg13g2.spice"
HOLD = ("xmrhold", "xmchold", "xminvfs_p", "xminvfs_n", "xmfs_n", "xmfs_p")
EPS0 = 8.854e-12
OUT_V = 0.659            # OUT's dark level at tt (doc/design-notes-sg13g2.md, operating point)

PROBES = {
    "n": "xmfs_n.nsg13_lv_nmos", "p": "xmfs_p.nsg13_lv_pmos", "h": "xmchold.nsg13_lv_nmos",
}
QUANTITIES = ("vth", "vgt", "cgsol", "cjs", "cgg", "lp_tox")


def hold_lines():
    if not CELL.exists():
        pytest.fail(f"{CELL} is missing: run `make netlists` first")
    lines = {m[1]: m[0] for m in re.finditer(r"(?m)^(x\w+)\s.*$", CELL.read_text())}
    missing = [name for name in HOLD if name not in lines]
    assert not missing, f"the cell lacks the hold devices {missing}"
    return lines


def sizes(line):
    return {k: float(v) * 1e-6 for k, v in re.findall(r"\b([wl])=([\d.]+)u", line)}


def run(tmp_path, leave_out=(), probes=False):
    lines = hold_lines()
    body = [lines[name] for name in HOLD if name not in leave_out]
    (tmp_path / "hold_part.spice").write_text(".subckt hold_part OUT REF FS VDD VSS\n" + "\n".join(body) + "\n.ends\n")
    text = DECK.read_text()
    if probes:
        lets = [f"let {key}_{q} = @n.xh.{dev}[{q}]" for key, dev in PROBES.items() for q in QUANTITIES]
        text = text.replace("* PROBES", "\n".join(lets + [f"print {key}_{q}" for key in PROBES for q in QUANTITIES]))
    return sim.run(text, "tt", folder=tmp_path, base=tmp_path, params={"out_v": OUT_V})


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    got = run(tmp_path_factory.mktemp("op"), probes=True)
    vdd = kits.corner("sg13g2", "tt").vdd
    lines = hold_lines()
    c_hold = got["h_cgg"] + got["n_cgsol"] + got["p_cgsol"] + got["n_cjs"] + got["p_cjs"]
    est = {}
    for key, name, sense in (("n", "xmfs_n", -1), ("p", "xmfs_p", +1)):
        s = sizes(lines[name])
        cox = 3.9 * EPS0 / got[f"{key}_lp_tox"]
        q_channel = cox * s["w"] * s["l"] * max(0.0, got[f"{key}_vgt"]) / 2
        swing = OUT_V + got["n_vth"] if key == "n" else vdd - OUT_V + abs(got["p_vth"])
        est[key] = sense * (q_channel + got[f"{key}_cgsol"] * swing) / c_hold * 1e3
    est["both"] = est["n"] + est["p"]
    est["c_hold_ff"] = c_hold * 1e15
    return est


def test_hold_capacitance_is_the_sized_one(hand):
    # mchold 5 um x 5 um at about 12 fF/um2 in inversion, plus a few fF of switch capacitance
    assert 270 < hand["c_hold_ff"] < 340


@pytest.mark.parametrize("switch, leave_out", [("n", ("xmfs_p",)), ("p", ("xmfs_n",))])
def test_step_of_each_switch_alone(switch, leave_out, hand, tmp_path):
    got = run(tmp_path, leave_out)
    assert got["step_mv"] * hand[switch] > 0, f"sense: simulated {got['step_mv']:.3f} mV, hand {hand[switch]:.3f} mV"
    assert got["step_mv"] == pytest.approx(hand[switch], rel=0.25)


def test_step_of_the_transmission_gate(hand, tmp_path):
    got = run(tmp_path)
    scale = abs(hand["n"]) + abs(hand["p"])
    assert abs(got["step_mv"] - hand["both"]) < 0.15 * scale, \
        f"simulated {got['step_mv']:.3f} mV, hand {hand['both']:.3f} mV (terms {hand['n']:.2f}, {hand['p']:.2f})"
    # well inside the settle row's 1 % band: under a quarter of 1 % of REF's level
    assert abs(got["step_mv"]) < 0.25 * 0.01 * OUT_V * 1e3
