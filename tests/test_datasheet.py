# ---------------------------------------------------------------------------
# test_datasheet.py: reading a sign-off run for the datasheet
# ---------------------------------------------------------------------------
import json
import math
import re
import shutil
import statistics
from pathlib import Path

import pytest

from saunter import BadInput, datasheet, kits, sim, size_tia, theory

ROOT = Path(__file__).resolve().parents[1]
# report.json, spec/table.md, spec/values.csv and two curves of `signoff run -v
# signoff/tia_sg13g2.toml` on the committed SG13G2 design
RUN = ROOT / "tests" / "cases" / "datasheet" / "run_sg13g2"
LIMITS = ROOT / "signoff" / "tia_sg13g2.limits.toml"


@pytest.fixture(scope="module")
def limits():
    return datasheet.read_limits(LIMITS)[1]


def edited(tmp_path, name, old, new):
    path = tmp_path / Path(name).name
    text = (RUN / name).read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return path


# reading the table
def test_table_read(limits):
    table = datasheet.read_table(RUN / "spec" / "table.md", limits)
    assert table["bw"].where == "ss_hot_rhigh" and float(table["bw"].worst) == pytest.approx(2.7571)
    assert table["bw_ratio"].unit == "" and table["eye"].worst == ""


def test_table_missing_row(tmp_path, limits):
    path = edited(tmp_path, "spec/table.md", "| supply current, enabled, dark input |", "| no such row |")
    with pytest.raises(BadInput, match="no row of the limits file"):
        datasheet.read_table(path, limits)
    text = "".join(line for line in (RUN / "spec" / "table.md").read_text().splitlines(True)
                   if "supply current, enabled" not in line)
    (tmp_path / "short.md").write_text(text)
    with pytest.raises(BadInput, match="no line for idd"):
        datasheet.read_table(tmp_path / "short.md", limits)


def test_table_garbled(tmp_path, limits):
    path = edited(tmp_path, "spec/table.md", "| 2.7571 | GHz |", "| 2.75x71 | GHz |")
    with pytest.raises(BadInput, match="not a number"):
        datasheet.read_table(path, limits)
    path = edited(tmp_path, "spec/table.md", "| 2.7571 | GHz |", "| 2.7571 GHz |")
    with pytest.raises(BadInput, match="cells"):
        datasheet.read_table(path, limits)


def test_table_unit_against_limits(tmp_path, limits):
    path = edited(tmp_path, "spec/table.md", "| 2.7571 | GHz |", "| 2.7571 | MHz |")
    with pytest.raises(BadInput, match="limits file says 'GHz'"):
        datasheet.read_table(path, limits)


# reading the values and the report
def test_values_garbled(tmp_path):
    path = edited(tmp_path, "spec/values.csv", "bw,tt,", "bw,tt,x")
    with pytest.raises(BadInput, match="line"):
        datasheet.read_values(path)


def test_report_missing_check(tmp_path):
    report = json.loads((RUN / "report.json").read_text())
    del report["checks"]["lef"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(BadInput, match="no check lef"):
        datasheet.read_report(tmp_path / "report.json", "sg13g2")


def test_report_garbled(tmp_path):
    (tmp_path / "report.json").write_text((RUN / "report.json").read_text()[:-40])
    with pytest.raises(BadInput, match="not JSON"):
        datasheet.read_report(tmp_path / "report.json", "sg13g2")


def test_report_of_another_design(tmp_path):
    report = datasheet.read_report(RUN / "report.json", "sg13g2")
    report["inputs"]["cells/tia_sg13g2.spice"] = "0" * 64
    with pytest.raises(BadInput, match="differs from the working tree"):
        datasheet.same_design(report, "sg13g2", ROOT)


def test_command_refuses(tmp_path, capsys):
    from saunter import cli

    assert cli.main(["datasheet", "--kit", "sg13g2", "--run", str(tmp_path), "--check"]) == 2
    assert capsys.readouterr().err.startswith("saunter: ")


# second computations
def test_mismatch_sigma_by_hand(limits):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    limit = next(item for item in limits if item.name == "bw_mismatch")
    samples = [v for row, where, v in values if row == "bw_mismatch"]
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in samples) / (len(samples) - 1))
    assert datasheet.mismatch(values, limit) == pytest.approx((mean, sigma), rel=1e-9)
    assert sigma == pytest.approx(statistics.stdev(samples), rel=1e-9)


def test_mismatch_sample_count(limits):
    values = datasheet.read_values(RUN / "spec" / "values.csv")
    limit = next(item for item in limits if item.name == "zt_mismatch")
    fewer = [v for v in values if (v[0], v[1]) != ("zt_mismatch", "tt sample 30")]
    with pytest.raises(BadInput, match="29 samples"):
        datasheet.mismatch(fewer, limit)


def test_bode_against_bw_row(limits):
    table = datasheet.read_table(RUN / "spec" / "table.md", limits)
    bode = datasheet.read_curve(RUN / "spec" / "ac" / table["bw"].where / "bode.txt", 4)
    assert math.log10(bode[-1, 0] / bode[0, 0]) * 100 == pytest.approx(len(bode) - 1, abs=1)
    assert datasheet.f3db_hz(bode) / 1e9 == pytest.approx(float(table["bw"].worst), rel=0.01)


def test_noise_density_against_theory(tmp_path):
    design = json.loads((ROOT / "designs" / "sg13g2" / "tia.json").read_text())
    op = sim.run(size_tia.DECKS / "smallsig_sg13g2.sp", "tt", kit="sg13g2", cells=[ROOT / "cells" / "tia_sg13g2.spice"],
                 folder=tmp_path, params=size_tia.resistor_params(design))
    r_load, _, gm1, _, rf1, rf2, _ = size_tia.small_signal(op)
    cin = 150e-15 + op["m1_cgs"] + op["m1_cgd"]
    hand = math.sqrt(theory.input_noise_density(rf1 + rf2, gm1, op["m1_sid"], r_load, cin, 1e9))
    plotted = datasheet.density_at(datasheet.read_curve(RUN / "spec" / "ac" / "tt" / "noise.txt", 2), 1e9)
    # the extraction adds wiring capacitance at IN, so the plotted density lies somewhat above
    assert 0.75 < plotted / hand < 1.5


# stated conditions
@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_conditions_name_the_enable_benchs_clock(kit):
    deck = (ROOT / "benches" / kit / "enable.sp").read_text()
    period = re.search(r"^vclk clk 0 pulse\(\S+ \S+ \S+ \S+ \S+ \S+ (\d+(?:\.\d+)?)n\)$", deck, re.M)
    cycles = re.search(r"parameter integer FS_CYCLES\s*=\s*(\d+)", (ROOT / "rtl" / "sequencer.v").read_text())
    assert period and cycles
    assert datasheet.SEQUENCER_CLOCK_MHZ == pytest.approx(1e3 / float(period[1]))
    assert datasheet.FS_WINDOW_NS == pytest.approx(int(cycles[1]) * float(period[1]))


# comparing documents
@pytest.mark.parametrize("committed, rebuilt, same", [
    ("zt 55.58 dBohm", "zt 55.58 dBohm", True),
    ("zt 55.58 dBohm", "zt 55.59 dBohm", True),
    ("zt 55.58 dBohm", "zt 55.57 dBohm", True),
    ("zt 55.58 dBohm", "zt 55.5701 dBohm", True),
    ("zt 55.58 dBohm", "zt 55.6 dBohm", False),
    ("zt 55.58 dBohm", "zt 55.56 dBohm", False),
    ("idd 1.2e-3 A", "idd 1.3e-3 A", True),
    ("idd 1.2e-3 A", "idd 1.4e-3 A", False),
    ("at ss_hot_rlow", "at ff_cold_rlow", False),
    ("sha256 " + "a" * 64, "sha256 " + "b" * 64, False),
], ids=["equal", "up one digit", "down one digit", "within", "past above", "past below", "exponent within",
        "exponent past", "word", "hash"])
def test_compare(committed, rebuilt, same):
    assert (datasheet.compare(committed, rebuilt, "doc") == []) == same


# printed digits
def test_rounding_keeps_integers_and_words():
    text = "caught by lvs: 15 nets, net@(9.485,3.33); 2.45621 GHz at tt sample 21, tia_sg13g2"
    assert datasheet.rounded(text) == "caught by lvs: 15 nets, net@(9.48,3.33); 2.46 GHz at tt sample 21, tia_sg13g2"
    assert [datasheet.fmt(v) for v in (3.5047, 739.02, 0.0052493)] == ["3.50", "739", "0.00525"]


@pytest.mark.parametrize("committed, rebuilt", [(0.90365, 0.90363), (2.45621, 2.45641), (0.0052493, 0.0052489)],
                         ids=["peaking", "fault bw", "least peaking"])
def test_extraction_spread_passes(committed, rebuilt):
    # pairs seen between two sign-off runs of the same SG13G2 layout
    assert datasheet.compare(datasheet.fmt(committed), datasheet.fmt(rebuilt), "doc") == []
