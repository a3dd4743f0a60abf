"""Closed forms of saunter.theory against hand calculations."""

import pytest

from saunter import theory


def test_output_resistance_of_the_pre_design():
    # Groeneveld, section 3.3: (1.2 V - 0.7 V) / 4.885 mA = 102 ohm
    assert theory.rout_ohm(1.2, 0.7, 4.885e-3) == pytest.approx(102.35, abs=0.01)


def test_output_resistance_needs_a_current():
    with pytest.raises(ValueError):
        theory.rout_ohm(1.2, 0.7, 0.0)


def test_transimpedance_tends_to_rf_minus_one_over_gm():
    # section 3.3, (3.3): Ro >> 1/gm gives Rf - 1/gm
    gm, rf = 28.62e-3, 667.0
    assert theory.zt_ohm(gm, 1e9, rf, 0.0) == pytest.approx(rf - 1 / gm, rel=1e-6)


def test_input_impedance_of_the_plain_tia():
    # (Ro + Rf) / (gm Ro + 1) with Ro 102 ohm, Rf 667 ohm, gm 28.62 mS: 769 / 3.919 = 196.2 ohm
    assert theory.zin_ohm(28.62e-3, 102.0, 667.0, 0.0) == pytest.approx(196.2, abs=0.1)


def test_gm2_that_zeroes_zin():
    ro, rf1, rf2 = 197.0, 179.0, 600.0
    g = theory.gm2_zero_s(ro, rf1, rf2)
    assert g == pytest.approx(976.0 / (197.0 * 600.0), rel=1e-9)
    assert theory.zin_ohm(17.6e-3, ro, rf1, rf2, g) == pytest.approx(0.0, abs=1e-9)
    # gm2 senses Rf2 only: with Rf1 and Rf2 swapped the zeroing gm2 is 976 / (197 x 179) = 27.7 mS
    assert theory.gm2_zero_s(ro, rf2, rf1) == pytest.approx(976.0 / (197.0 * 179.0), rel=1e-9)
