"""Each closed form of saunter.theory against an ngspice solve of ideal elements (tests/cases/theory/).

The decks are ideal R, C and VCCS, never the block: the block's own comparison is in
tests/test_size_tia.py. Tolerances: exact forms to 0.1 %, approximations to a stated share that
still catches a factor of 2.
"""

import math
from pathlib import Path

import pytest

from saunter import sim, theory

CASES = Path(__file__).parent / "cases" / "theory"
BASE = dict(gm=13e-3, ro=230.0, rf1=200.0, rf2=660.0, gm2=0.0, cpd=150e-15, cg=50e-15, cl=80e-15, cf=0.0)


def ideal(tmp_path, **changes):
    p = dict(BASE, **changes)
    got = sim.run(CASES / "tia_ideal.sp", "tt", folder=tmp_path, params=p)
    assert not got.failed, got.failed
    return p, got


# --- the asymmetric resistance (section 4.1.3) --------------------------------------------------

@pytest.mark.parametrize("rf1, rf2", [(200.0, 600.0), (600.0, 200.0)])
@pytest.mark.parametrize("gm2", [1e-3, 0.4e-3])
def test_asymmetric_resistance_from_each_side_and_in_each_sense(tmp_path, rf1, rf2, gm2):
    got = sim.run(CASES / "asym.sp", "tt", folder=tmp_path, params=dict(rf1=rf1, rf2=rf2, gm2=gm2))
    # gm2's current into OUT (the TIA's sense) and out of it ((4.24)), driven from OUT
    assert got["r_out_in_ohm"] == pytest.approx(theory.r_out_to_in_ohm(rf1, rf2, gm2, entering=True), rel=1e-4)
    assert got["r_out_out_ohm"] == pytest.approx(theory.r_out_to_in_ohm(rf1, rf2, gm2, entering=False), rel=1e-4)
    # from IN with OUT grounded gm2 does nothing, in either sense ((4.22))
    assert got["r_in_in_ohm"] == pytest.approx(theory.r_in_to_out_ohm(rf1, rf2), rel=1e-4)
    assert got["r_in_out_ohm"] == pytest.approx(theory.r_in_to_out_ohm(rf1, rf2), rel=1e-4)


def test_asymmetric_resistance_has_no_value_at_one_over_rf2():
    with pytest.raises(ValueError):
        theory.r_out_to_in_ohm(200.0, 500.0, 2e-3)


# --- transimpedance and input impedance (3.3, 4.25) -------------------------------------------

@pytest.mark.parametrize("gm2, rf1, rf2", [(0.0, 200.0, 660.0), (3e-3, 200.0, 660.0), (3e-3, 660.0, 200.0)])
def test_zt_and_zin(tmp_path, gm2, rf1, rf2):
    p, got = ideal(tmp_path, gm2=gm2, rf1=rf1, rf2=rf2)
    assert got["zt_ohm"] == pytest.approx(theory.zt_ohm(p["gm"], p["ro"], rf1, rf2, gm2), rel=1e-3)
    assert got["zin_ohm"] == pytest.approx(theory.zin_ohm(p["gm"], p["ro"], rf1, rf2, gm2), rel=1e-3)


# --- poles ------------------------------------------------------------------------------------

def test_input_pole_is_the_bandwidth_with_a_fast_output(tmp_path):
    p, got = ideal(tmp_path, cl=1e-15)
    zin = theory.zin_ohm(p["gm"], p["ro"], p["rf1"], p["rf2"])
    cin = theory.miller_cin_f(p["cpd"], p["cg"], 0.0, 0.0)
    assert theory.input_pole_hz(zin, cin) == pytest.approx(got["bw_hz"], rel=0.10)


def test_doubling_cpd_moves_the_pole_by_the_two_lumps(tmp_path):
    _, one = ideal(tmp_path / "a", cl=1e-15)
    _, two = ideal(tmp_path / "b", cl=1e-15, cpd=300e-15)
    lumps = (150e-15 + 50e-15) / (300e-15 + 50e-15)
    assert two["bw_hz"] / one["bw_hz"] == pytest.approx(lumps, rel=0.03)
    # one lump would have halved it
    assert abs(two["bw_hz"] / one["bw_hz"] - 0.5) > 0.05
    zin = theory.zin_ohm(13e-3, 230.0, 200.0, 660.0)
    ratio = theory.input_pole_hz(zin, theory.miller_cin_f(300e-15, 50e-15, 0, 0)) / \
        theory.input_pole_hz(zin, theory.miller_cin_f(150e-15, 50e-15, 0, 0))
    assert ratio == pytest.approx(lumps, rel=1e-9)


def test_miller_counts_cgd_one_plus_gain_times():
    assert theory.miller_cin_f(150e-15, 30e-15, 10e-15, -4.0) == pytest.approx(230e-15, rel=1e-12)


@pytest.mark.parametrize("gm2, cf", [(0.0, 10e-15), (3e-3, 10e-15), (6e-3, 5e-15)])
def test_second_order_bandwidth_and_peaking(tmp_path, gm2, cf):
    p, got = ideal(tmp_path, gm2=gm2, cf=cf)
    w0, q = theory.second_order(p["gm"], p["ro"], p["rf1"] + p["rf2"], p["cpd"] + p["cg"], p["cl"], cf, gm2, p["rf2"])
    # Cf's feed-forward zero at gm/Cf is left out of the two-pole model
    assert theory.two_pole_bw_hz(w0, q) == pytest.approx(got["bw_hz"], rel=0.05)
    assert theory.peaking_db(q) == pytest.approx(got["peak_db"], abs=0.15)


def test_two_pole_helpers():
    w0 = 2 * math.pi * 1e9
    assert theory.two_pole_bw_hz(w0, 1 / math.sqrt(2)) == pytest.approx(1e9, rel=1e-12)
    assert theory.peaking_db(1 / math.sqrt(2)) == 0.0
    assert theory.peaking_db(1.0) == pytest.approx(1.2494, abs=1e-3)


def test_noise_transfer_zero_and_pole(tmp_path):
    cin = BASE["cpd"] + BASE["cg"]
    zero, pole = theory.noise_transfer_hz(cin, BASE["rf1"], BASE["rf2"])
    assert zero > pole
    p, got = ideal(tmp_path, f_a=pole, f_b=zero)
    for f, h in ((pole, got["hn_a"]), (zero, got["hn_b"])):
        assert abs(complex(1, f / zero) / complex(1, f / pole)) == pytest.approx(h, rel=1e-3)


# --- input noise -------------------------------------------------------------------------------

@pytest.mark.parametrize("bw", [1e9, 3e9])
def test_input_noise_of_the_resistors(tmp_path, bw):
    p, got = ideal(tmp_path, cl=0.0, bw_hz_int=bw)
    cf = theory.input_noise_a_rms(p["rf1"] + p["rf2"], p["gm"], 0.0, p["ro"], p["cpd"] + p["cg"], bw)
    assert cf == pytest.approx(got["in_rms_a"], rel=0.10)
