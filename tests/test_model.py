# ---------------------------------------------------------------------------
# test_model.py: Verilog-A model fit and its check
# ---------------------------------------------------------------------------
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from saunter import BadInput, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
# values.csv at tt, noise.txt and a thinned step.txt of `signoff run signoff/tia_sg13g2.toml`
# on the committed design, the run the committed parameters were fitted to
RUN = CASES / "run_sg13g2"
PARAMS = ROOT / "views" / "veriloga" / "tia_sg13g2.params"


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    out = tmp_path_factory.mktemp("osdi") / "tia.osdi"
    subprocess.run(["openvaf", str(ROOT / "views" / "veriloga" / "tia.va"), "-o", str(out)], check=True,
                   capture_output=True)
    return out


def run_check(tmp_path, osdi, params=PARAMS, run=RUN):
    lines, _ = model.check("sg13g2", run, params, osdi, tmp_path)
    return {line.figure: line for line in lines}


# tolerances, a case just past each in each direction
@pytest.mark.parametrize("tolerance", model.TOLERANCES, ids=lambda t: t.figure)
@pytest.mark.parametrize("sign", [1, -1], ids=["above", "below"])
def test_just_past_each_tolerance(tolerance, sign):
    reference = 2.0
    step = tolerance.limit * (reference if tolerance.relative else 1)
    inside = reference + sign * 0.99 * step
    outside = reference + sign * 1.01 * step
    assert model.within(inside, reference, tolerance.limit, tolerance.relative)[0]
    assert not model.within(outside, reference, tolerance.limit, tolerance.relative)[0]


def test_not_finite_fails():
    assert not model.within(math.nan, 1.0, 0.1, True)[0]


# the committed model against its run
def test_committed_model_meets_its_run(tmp_path, osdi):
    lines = run_check(tmp_path, osdi)
    assert [name for name, line in lines.items() if not line.passed] == []
    assert lines["step_mv"].model < 0


def test_f0_doubled_fails(tmp_path, osdi):
    params = tmp_path / "tia_sg13g2.params"
    text = PARAMS.read_text()
    f0 = model.read_params(PARAMS, "sg13g2")["f0_on"]
    params.write_text(text.replace(f"+ f0_on        = {f0:.6e}", f"+ f0_on        = {2 * f0:.6e}"))
    assert model.read_params(params, "sg13g2")["f0_on"] == pytest.approx(2 * f0)
    assert not run_check(tmp_path, osdi, params)["bw_ghz"].passed


def test_sign_flipped_fails(tmp_path):
    source = tmp_path / "tia.va"
    shutil.copy(ROOT / "views" / "veriloga" / "tia.va", source)
    subprocess.run(["patch", "-s", str(source), str(CASES / "sign_flipped.patch")], check=True)
    out = tmp_path / "tia.osdi"
    subprocess.run(["openvaf", str(source), "-o", str(out)], check=True, capture_output=True)
    lines = run_check(tmp_path, out)
    assert not lines["step_mv"].passed and lines["step_mv"].model > 0
    assert lines["zt_dbohm"].passed


# bad input
def test_missing_osdi_fails(tmp_path):
    with pytest.raises(BadInput, match="no such OSDI"):
        run_check(tmp_path, tmp_path / "none.osdi")


def test_missing_row_fails(tmp_path, osdi):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    values = run / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("bw_ratio,")))
    with pytest.raises(BadInput, match="bw_ratio"):
        run_check(tmp_path, osdi, run=run)


@pytest.mark.parametrize("change", [("+ q_on ", "+ q on "), ("= 7.", "= seven"), ("+ vin", "* vin")],
                         ids=["bad name", "not a number", "missing"])
def test_garbled_params_fail(change, tmp_path, osdi):
    params = tmp_path / "tia_sg13g2.params"
    params.write_text(PARAMS.read_text().replace(*change, 1))
    with pytest.raises(BadInput):
        run_check(tmp_path, osdi, params)


def test_command_exit_codes(tmp_path, capsys):
    assert model.main(["check", "--kit", "sg13g2", "--run", str(tmp_path), "--params", str(PARAMS)]) == 2
    assert capsys.readouterr().err.startswith("model: ")


# hand calculations
def test_noise_terms_recovered():
    freq = np.logspace(4, math.log10(4e9), 300)
    white, f2 = 2.7e-23, 5e-42
    density = np.sqrt(white + f2 * freq ** 2)
    got = model.noise_terms(freq, density, 3.5e9)
    assert got == pytest.approx((white, f2), rel=1e-6)


def test_time_constant_of_rc(tmp_path):
    # 100 kohm and 1 pF: 100 ns
    freq = np.logspace(0, 10, 501)
    h = 1 / (1 + 2j * math.pi * freq * 100e-9)
    path = tmp_path / "ref.txt"
    path.write_text("".join(f"{f:.10e} {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(freq, h)))
    assert model.time_constant(path) == pytest.approx(100e-9, rel=0.01)


def test_density_reach():
    freq, density = np.array([1e8, 1e9, 3e9]), np.array([5e-12, 6e-12, 9e-12])
    assert model.density_at(freq, density, 1e9, "case") == pytest.approx(6e-12)
    assert model.density_at(freq, density, 3.2e9, "case") > 9e-12
    with pytest.raises(BadInput):
        model.density_at(freq, density, 3.5e9, "case")
