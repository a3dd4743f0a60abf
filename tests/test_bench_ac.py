"""The measurements of benches/sg13g2/ac.sp, run on ideal-element stand-ins of tia_sg13g2.

Each case runs the bench deck itself through saunter.sim, with a stand-in from
tests/cases/benches/ in place of cells/tia_sg13g2.spice, and compares each figure with the
value that the stand-in's element values give (the transfer functions below, evaluated in numpy).
"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from saunter import sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches/sg13g2/ac.sp"
CASES = ROOT / "tests/cases/benches"
CPD = 150e-15          # the tt corner's cpd, which the bench uses
F_REF = 10e6           # zt is read here, bw is measured against it
F_TOP = 50e9           # top of the sweep
K_B = 1.380649e-23
T_TT = 27 + 273.15


def run(standin, tmp_path, **params):
    return sim.run(DECK, "tt", cells=[CASES / f"{standin}.spice"], params=params, folder=tmp_path)


def first_fall(h, lo=F_REF, hi=F_TOP, n=400_000):
    """First frequency above lo where |h| falls through |h(lo)| - 3 dB, or None below hi."""
    f = np.geomspace(lo, hi, n)
    db = 20 * np.log10(np.abs(h(f)))
    lim = db[0] - 3
    below = np.nonzero(db < lim)[0]
    if below.size == 0:
        return None
    a, b = f[below[0] - 1], f[below[0]]
    for _ in range(60):
        m = math.sqrt(a * b)
        if 20 * math.log10(abs(h(m))) < lim:
            b = m
        else:
            a = m
    return math.sqrt(a * b)


def crossings(h, lo=F_REF, hi=F_TOP, n=400_000):
    """How often |h| passes through |h(lo)| - 3 dB between lo and hi."""
    f = np.geomspace(lo, hi, n)
    db = 20 * np.log10(np.abs(h(f)))
    below = db < db[0] - 3
    return int(np.count_nonzero(below[1:] != below[:-1]))


def rlc_lowpass(r, l, c):
    return lambda f: 1 / ((2j * np.pi * f) ** 2 * l * c + 2j * np.pi * f * r * c + 1)


def notch(rs, ln, cn, rp):
    def n(f):
        s = 2j * np.pi * f
        zp = s * ln + 1 / (s * cn) + rp
        return zp / (rs + zp)
    return n


def lc_for(f, c):
    return 1 / ((2 * math.pi * f) ** 2 * c)


# Butterworth low pass with its -3 dB point near 3.1 GHz, shared by the notch cases
LP_C = 1e-12
LP_L = lc_for(3.1e9, LP_C)
LP_R = math.sqrt(LP_L / LP_C) * math.sqrt(2)
NOTCH_C = 1e-12
NOTCH_RS = 20.0


def notch_params(fn, rp):
    return dict(si_rt=500, si_rs=NOTCH_RS, si_ln=lc_for(fn, NOTCH_C), si_cn=NOTCH_C, si_rp=rp,
                si_rl=LP_R, si_ll=LP_L, si_cl=LP_C)


def notch_h(p):
    n = notch(p["si_rs"], p["si_ln"], p["si_cn"], p["si_rp"])
    lp = rlc_lowpass(p["si_rl"], p["si_ll"], p["si_cl"])
    return lambda f: n(f) * lp(f)


def dip_db(h, lo, hi):
    f = np.geomspace(lo, hi, 200_000)
    db = 20 * np.log10(np.abs(h(f)))
    return float(db.min() - 20 * np.log10(abs(h(F_REF))))


def rp_for_dip(fn, depth_db):
    """The notch's rp that makes the whole response dip to depth_db (negative) near fn."""
    a, b = 1e-3, 1e4
    for _ in range(80):
        m = math.sqrt(a * b)
        if dip_db(notch_h(notch_params(fn, m)), fn / 2, fn * 1.5) < depth_db:
            a = m
        else:
            b = m
    return math.sqrt(a * b)


# --- zt -------------------------------------------------------------------------------

def test_zt_of_a_resistor(tmp_path):
    r = 500.0
    got = run("resistor", tmp_path, si_r=r)
    pole = 1 / (2 * math.pi * r * CPD)
    expected = 20 * math.log10(r / abs(1 + 1j * F_REF / pole))
    assert got["zt_dbohm"] == pytest.approx(expected, abs=1e-4)
    assert got["zt_dbohm"] == pytest.approx(20 * math.log10(r), abs=1e-3)


# --- bw -------------------------------------------------------------------------------

def test_bw_of_one_pole(tmp_path):
    r = 500.0
    got = run("resistor", tmp_path, si_r=r)
    pole = 1 / (2 * math.pi * r * CPD)
    expected = first_fall(lambda f: 1 / (1 + 1j * f / pole))
    assert got["bw_ghz"] == pytest.approx(expected / 1e9, rel=2e-3)


def test_bw_is_the_first_fall_when_a_notch_dips_through_3db_and_recovers(tmp_path):
    # notch at 1.9 GHz falls through -3 dB and recovers; the low pass falls for good near 3 GHz
    p = notch_params(1.9e9, 1e-3)
    h = notch_h(p)
    assert crossings(h) == 3, "the stand-in must fall, recover and fall again"
    expected = first_fall(h)
    assert 1.5e9 < expected < 1.9e9
    got = run("notch", tmp_path, **p)
    assert got["bw_ghz"] == pytest.approx(expected / 1e9, rel=5e-3)


def test_bw_skips_a_shallow_dip_that_stays_above_3db(tmp_path):
    # a dip to -2.9 dB near 1 GHz first, then the low pass's real fall
    rp = rp_for_dip(1e9, -2.9)
    p = notch_params(1e9, rp)
    h = notch_h(p)
    assert dip_db(h, 0.5e9, 1.5e9) == pytest.approx(-2.9, abs=0.01)
    assert crossings(h) == 1
    expected = first_fall(h)
    assert expected > 2.5e9
    got = run("notch", tmp_path, **p)
    assert got["bw_ghz"] == pytest.approx(expected / 1e9, rel=5e-3)


def test_bw_takes_a_dip_just_past_3db(tmp_path):
    # the same dip to -3.1 dB: it is the first fall
    rp = rp_for_dip(1e9, -3.1)
    p = notch_params(1e9, rp)
    h = notch_h(p)
    assert dip_db(h, 0.5e9, 1.5e9) == pytest.approx(-3.1, abs=0.01)
    assert crossings(h) == 3
    expected = first_fall(h)
    assert expected < 1.1e9
    got = run("notch", tmp_path, **p)
    # the crossing sits near the flat bottom of the dip, so the 1 % sweep steps move it more
    assert got["bw_ghz"] == pytest.approx(expected / 1e9, rel=2e-2)


def test_bw_fails_on_a_flat_response(tmp_path):
    got = run("first_order", tmp_path, si_rt=500, si_tau=1e-15)
    assert got["zt_dbohm"] == pytest.approx(20 * math.log10(500), abs=1e-3)
    assert got["bw_ghz"] is None and "bw_ghz" in got.failed
    # figures that rest on bw fail with it
    assert got["in_rms_ua"] is None and "in_rms_ua" in got.failed
    assert got["bw_ratio"] is None and "bw_ratio" in got.failed


def test_bw_just_below_the_top_of_the_sweep(tmp_path):
    tau = 1 / (2 * math.pi * 48e9)
    got = run("first_order", tmp_path, si_rt=500, si_tau=tau)
    expected = first_fall(lambda f: 1 / (1 + 2j * math.pi * f * tau))
    assert expected < F_TOP
    assert got["bw_ghz"] == pytest.approx(expected / 1e9, rel=2e-3)


def test_bw_fails_just_above_the_top_of_the_sweep(tmp_path):
    tau = 1 / (2 * math.pi * 52e9)
    assert first_fall(lambda f: 1 / (1 + 2j * math.pi * f * tau)) is None
    got = run("first_order", tmp_path, si_rt=500, si_tau=tau)
    assert got["bw_ghz"] is None and "bw_ghz" in got.failed


# --- peak -----------------------------------------------------------------------------

def second_order_params(f0, q):
    c = 1e-12
    return dict(si_rt=500, si_l=lc_for(f0, c), si_c=c, si_q=q)


def test_peak_of_a_second_order_response(tmp_path):
    q = 1.0
    got = run("second_order", tmp_path, **second_order_params(3e9, q))
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert expected == pytest.approx(1.25, abs=0.01)
    assert got["peak_db"] == pytest.approx(expected, abs=0.01)


def test_peak_is_zero_when_the_response_never_rises(tmp_path):
    got = run("resistor", tmp_path, si_r=500)
    assert got["peak_db"] == 0


# --- overshoot ------------------------------------------------------------------------

def test_overshoot_of_a_ringing_response(tmp_path):
    q = 1.5
    got = run("second_order", tmp_path, **second_order_params(3e9, q))
    expected = 100 * math.exp(-math.pi / math.sqrt(4 * q * q - 1))
    assert got["overshoot_pct"] == pytest.approx(expected, abs=1.0)


def test_overshoot_of_an_overdamped_response_is_zero(tmp_path):
    got = run("second_order", tmp_path, **second_order_params(3e9, 0.4))
    assert got["overshoot_pct"] == 0


def test_overshoot_fails_on_a_diverging_response(tmp_path):
    got = run("second_order", tmp_path, **second_order_params(3e9, -1.5))
    assert got["overshoot_pct"] is None and "overshoot_pct" in got.failed
    # the ac figures of the same run still read (an unstable loop can pass every ac row)
    assert got["zt_dbohm"] == pytest.approx(20 * math.log10(500), abs=1e-2)


def settle_rule():
    """(fraction, window start, window end, step time) as written in the deck."""
    text = "\n".join(sim.read_deck(DECK))
    fraction = float(re.search(r"tail_pp <= ([\d.]+)\*step_abs", text)[1])
    start, end = re.search(r"meas tran tail_max max v\(out\) from=(\S+)n to=(\S+)n", text).groups()
    delay, rise = re.search(r"pulse\(0 10u (\S+)p (\S+)p", text).groups()
    return fraction, float(start) * 1e-9, float(end) * 1e-9, (float(delay) + float(rise) / 2) * 1e-12


def tail_ratio(tau):
    """Peak to peak of a first-order step response over the settle window, over its step."""
    _, start, end, t0 = settle_rule()
    return (math.exp(-(start - t0) / tau) - math.exp(-(end - t0) / tau)) / (1 - math.exp(-(end - t0) / tau))


def tau_for(ratio):
    a, b = 1e-12, 1e-8
    for _ in range(100):
        m = math.sqrt(a * b)
        if tail_ratio(m) < ratio:
            a = m
        else:
            b = m
    return math.sqrt(a * b)


def test_settle_rule_passes_just_inside(tmp_path):
    fraction = settle_rule()[0]
    assert fraction == 0.01
    got = run("first_order", tmp_path, si_rt=500, si_tau=tau_for(0.9 * fraction))
    assert got["overshoot_pct"] == 0


def test_settle_rule_fails_just_outside(tmp_path):
    fraction = settle_rule()[0]
    got = run("first_order", tmp_path, si_rt=500, si_tau=tau_for(1.1 * fraction))
    assert got["overshoot_pct"] is None and "overshoot_pct" in got.failed


# --- noise ----------------------------------------------------------------------------

def test_noise_of_one_resistor(tmp_path):
    r = 500.0
    got = run("resistor", tmp_path, si_r=r)
    pole = 1 / (2 * math.pi * r * CPD)
    f_bw = first_fall(lambda f: 1 / (1 + 1j * f / pole))
    expected = math.sqrt(4 * K_B * T_TT / r * (f_bw - 10e3)) * 1e6
    assert got["in_rms_ua"] == pytest.approx(expected, rel=0.03)


# --- bw_ratio -------------------------------------------------------------------------

def test_bw_ratio_of_a_g2en_switched_capacitor(tmp_path):
    r, cx = 500.0, 150e-15
    got = run("g2en_rc", tmp_path, si_r=r, si_cx=cx)
    high = first_fall(lambda f: 1 / (1 + 2j * math.pi * f * r * CPD))
    low = first_fall(lambda f: 1 / (1 + 2j * math.pi * f * r * (CPD + cx)))
    assert got["bw_ghz"] == pytest.approx(high / 1e9, rel=2e-3)
    assert got["bw_ratio"] == pytest.approx(high / low, rel=2e-3)
