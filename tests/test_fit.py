# ---------------------------------------------------------------------------
# test_fit.py: two-pole fit against known second-order responses
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from saunter import fit, sim

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "src" / "saunter" / "decks" / "response_sg13g2.sp"
STAND_IN = ROOT / "tests" / "cases" / "benches" / "second_order.spice"
F0 = 1 / (2 * math.pi * math.sqrt(2.814e-9 * 1e-12))      # the stand-in's L and C: 3.0 GHz


def write(path, freq, h):
    path.write_text("".join(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(freq, h)))
    return path


def low_pass(freq, f0, q, gain=-500.0):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    return gain / (1 + s / (w0 * q) + (s / w0) ** 2)


# known second-order deck

@pytest.mark.parametrize("q", [1.0, 0.5], ids=["peaks", "no-peak"])
def test_response_deck_on_an_ideal_second_order_stand_in(tmp_path, q):
    """The response deck on a series R-L-C stand-in: f0 3.0 GHz, Q 1.0 (1.25 dB of peaking)
    or 0.5 (none). The fit must return both within 1 %, with G2EN high and low alike."""
    run = sim.run(DECK, "tt", cells=[STAND_IN], params={"si_q": q}, folder=tmp_path)
    for state in ("on", "off"):
        got = fit.fit_file(run.folder / f"response_{state}.txt")
        assert got.f0_hz == pytest.approx(F0, rel=0.01)
        assert got.q == pytest.approx(q, rel=0.01)
        assert got.error < 0.01
    peaks = max(np.abs(fit.read_response(run.folder / "response_on.txt")[1])) > abs(got.h0) * 1.01
    assert peaks == (q > 1 / math.sqrt(2))


def test_fit_reads_a_third_pole_as_lower_f0(tmp_path):
    """A far third pole (5 f0) adds phase: the fit moves, but by far less than a factor of 2."""
    freq = np.geomspace(10e6, 50e9, 500)
    h = low_pass(freq, 3e9, 0.8) / (1 + 2j * math.pi * freq / (2 * math.pi * 15e9))
    got = fit.two_pole(freq, h)
    assert 0.8 < got.f0_hz / 3e9 < 1.0 and 0.8 < got.q / 0.8 < 1.25


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no such response file"):
        fit.fit_file(tmp_path / "none.txt")


def test_garbled_line_fails(tmp_path):
    freq = np.geomspace(10e6, 50e9, 100)
    path = write(tmp_path / "r.txt", freq, low_pass(freq, 3e9, 0.7))
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e9 -4.9e2 nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="line 41"):
        fit.fit_file(path)
    lines[40] = " 1.0e9 -4.9e2"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="line 41"):
        fit.fit_file(path)
    lines[40] = " 1.0e9 -4.9e2 x"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(fit.FitError, match="line 41"):
        fit.fit_file(path)


def test_too_few_points_or_falling_frequencies_fail(tmp_path):
    freq = np.geomspace(10e6, 50e9, 5)
    with pytest.raises(fit.FitError, match="at least 8"):
        fit.fit_file(write(tmp_path / "short.txt", freq, low_pass(freq, 3e9, 0.7)))
    freq = np.geomspace(10e6, 50e9, 50)[::-1]
    with pytest.raises(fit.FitError, match="rising"):
        fit.fit_file(write(tmp_path / "down.txt", freq, low_pass(freq, 3e9, 0.7)))


def test_a_response_that_never_falls_fails():
    freq = np.geomspace(10e6, 1e9, 50)
    with pytest.raises(fit.FitError, match="never falls 3 dB"):
        fit.two_pole(freq, low_pass(freq, 30e9, 0.7))


def test_no_second_order_low_pass_fails():
    """1 / (1 + s a1 - s^2 a2): the sign of the s^2 term is wrong for any pair of poles."""
    freq = np.geomspace(10e6, 50e9, 200)
    s = 2j * math.pi * freq
    with pytest.raises(fit.FitError, match="no second-order low-pass"):
        fit.two_pole(freq, 1 / (1 + s * 2e-11 - s * s * 1e-21))
